# Logic bench and flow report tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl rtl.tcl]
source [file join [file dirname [info script]] .. tcl flow.tcl]

puts "logic: reading bench figures"

set end "bench: end"

test figure-good {a count with its end line} -body {
    rtl::figure "progress\nfailures = 12\n$end\n" failures $end
} -result 12

test figure-zero {zero is a count} -body {
    rtl::figure "failures = 0\n$end" failures $end
} -result 0

test figure-no-end {a bench cut short fails} -body {
    rtl::figure "failures = 0\n" failures $end
} -returnCodes error -match glob -result {*did not reach*}

test figure-missing {no figure fails} -body {
    rtl::figure "searches = 4\n$end" failures $end
} -returnCodes error -match glob -result {*found 0}

test figure-twice {two figures fail} -body {
    rtl::figure "failures = 0\nfailures = 3\n$end" failures $end
} -returnCodes error -match glob -result {*found 2}

test figure-garbled {a figure that is not a count fails} -body {
    rtl::figure "failures = x3\n$end" failures $end
} -returnCodes error -match glob -result {*not a count*}

test figure-negative {a negative count fails} -body {
    rtl::figure "failures = -1\n$end" failures $end
} -returnCodes error -match glob -result {*not a count*}

test figure-other-name {a longer name is not the figure} -body {
    rtl::figure "failures_before = 3\nfailures = 2\n$end" failures $end
} -result 2

puts "logic: reading the codes that searches found"

proc code_lines {counts} {
    set text ""
    set code 0
    foreach count $counts {
        append text "code $code found $count\n"
        incr code
    }
    return $text
}

set sixteen {0 0 0 0 0 2 30 300 60 8 0 0 0 0 0 0}

test found-good {sixteen counts, code 0 first} -body {
    rtl::found "[code_lines $sixteen]$end\n" $end
} -result $sixteen

test found-order {lines in another order give the same counts} -body {
    set lines [lreverse [split [string trim [code_lines $sixteen]] \n]]
    rtl::found "[join $lines \n]\n$end\n" $end
} -result $sixteen

test found-no-end {a bench cut short fails} -body {
    rtl::found [code_lines $sixteen] $end
} -returnCodes error -match glob -result {*did not reach*}

test found-missing {a code without a line fails} -body {
    rtl::found "[code_lines [lrange $sixteen 0 14]]$end\n" $end
} -returnCodes error -match glob -result {*no line for code 15}

test found-twice {a code twice fails} -body {
    rtl::found "[code_lines $sixteen]code 3 found 1\n$end\n" $end
} -returnCodes error -match glob -result {*repeated}

test found-garbled {a count that is not a number fails} -body {
    rtl::found "[code_lines $sixteen]code 3 found many\n$end\n" $end
} -returnCodes error -match glob -result {*garbled*}

puts "logic: running a bench"

set scratch [makeDirectory logic_cases]

test run-good {a small bench prints its figure} -body {
    set source [makeFile {
module counting;
    initial begin
        $display("failures = %0d", 3);
        $display("bench: end");
        $finish;
    end
endmodule
} counting.sv $scratch]
    rtl::figure [rtl::run $scratch counting [list $source]] failures $end
} -result 3

test run-plusargs {plusargs reach the bench} -body {
    set source [makeFile {
module reading;
    int count;
    initial begin
        if (!$value$plusargs("count=%d", count)) count = -1;
        $display("failures = %0d", count);
        $display("bench: end");
        $finish;
    end
endmodule
} reading.sv $scratch]
    rtl::figure [rtl::run $scratch reading [list $source] {+count=7}] failures $end
} -result 7

test run-broken {a source that does not compile fails} -body {
    set source [makeFile "module broken;\n  initial begin\nendmodule\n" broken.sv $scratch]
    rtl::run $scratch broken [list $source]
} -returnCodes error -match glob -result {*iverilog failed*}

test run-fatal {a fatal stop fails} -body {
    set source [makeFile "module stopping;\n  initial \$fatal(1, \"stop\");\nendmodule\n" stopping.sv $scratch]
    rtl::run $scratch stopping [list $source]
} -returnCodes error -match glob -result {*vvp failed*}

test run-missing {a missing source fails} -body {
    rtl::run $scratch absent [list [file join $scratch absent.sv]]
} -returnCodes error -match glob -result {*iverilog failed*}

puts "logic: reading flow reports"

test slacks-good {setup and hold come from their own lines} -body {
    flowreport::slacks "Startpoint: a\nworst slack max 17.4126\nworst slack min 0.1488\n"
} -result {setup 17.4126 hold 0.1488}

test slacks-negative {a negative slack is kept with its sign} -body {
    flowreport::slacks "worst slack min -0.0312\nworst slack max 2.5\n"
} -result {setup 2.5 hold -0.0312}

test slacks-missing {a report without hold fails} -body {
    flowreport::slacks "worst slack max 17.4126\n"
} -returnCodes error -match glob -result {*'worst slack min'*found 0}

test slacks-garbled {a slack that is not a number fails} -body {
    flowreport::slacks "worst slack max INF\nworst slack min 0.1\n"
} -returnCodes error -match glob -result {garbled*}

test slacks-twice {two setup lines fail} -body {
    flowreport::slacks "worst slack max 1\nworst slack max 2\nworst slack min 0.1\n"
} -returnCodes error -match glob -result {*found 2}

test worst-first {the worst slack first} -body {
    flowreport::worst {-0.2 0.15}
} -result -0.2

test worst-last {the worst slack last} -body {
    flowreport::worst {0.228 0.149}
} -result 0.149

test worst-empty {no slack fails} -body {
    flowreport::worst {}
} -returnCodes error -match glob -result {no slack*}

test worst-garbled {a word in place of a slack fails} -body {
    flowreport::worst {0.2 none}
} -returnCodes error -match glob -result {not a slack*}

set route_log {
[INFO DRT-0199]   Number of violations = 40.
[INFO DRT-0199]   Number of violations = 2.
}

test violations-last {the last count of the router} -body {
    flowreport::route_violations $route_log \
        "violation type: Short\n  srcs: a b\nviolation type: EOL\n  srcs: c\n"
} -result 2

test violations-none {a clean route} -body {
    flowreport::route_violations "\[INFO DRT-0199\]   Number of violations = 0.\n" ""
} -result 0

test violations-mismatch {a report that disagrees with the log fails} -body {
    flowreport::route_violations $route_log ""
} -returnCodes error -match glob -result {*counts 2*lists 0}

test violations-no-count {a log without a count fails} -body {
    flowreport::route_violations "\[INFO DRT-0198\] Complete detail routing.\n" ""
} -returnCodes error -match glob -result {no violation count*}

test read-missing {a missing report fails} -body {
    flowreport::read_file [file join $scratch absent.rpt]
} -returnCodes error -match glob -result {no file*}

cleanupTests
