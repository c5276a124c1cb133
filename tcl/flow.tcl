# Flow report reading

package provide flowreport 1.0

namespace eval flowreport {
    namespace export *
}

proc flowreport::read_file {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Worst setup and hold slack from the output of report_worst_slack -max and
# -min. Each must appear exactly once, with a number.
proc flowreport::slacks {text} {
    set result {}
    foreach {check kind} {max setup min hold} {
        set lines [regexp -all -inline -line "^worst slack $check .*\$" $text]
        if {[llength $lines] != 1} {
            error "expected one 'worst slack $check' line, found [llength $lines]"
        }
        set value [lindex [lindex $lines 0] 3]
        if {[llength [lindex $lines 0]] != 4 || ![string is double -strict $value]
            || $value != $value || abs($value) == Inf} {
            error "garbled line '[lindex $lines 0]'"
        }
        dict set result $kind $value
    }
    return $result
}

# smallest of a list of slacks
proc flowreport::worst {values} {
    if {[llength $values] == 0} {
        error "no slack to compare"
    }
    set least [lindex $values 0]
    foreach value $values {
        if {![string is double -strict $value]} {
            error "not a slack: '$value'"
        }
        if {$value < $least} {
            set least $value
        }
    }
    return $least
}

# Routing violations left by the detailed router: the last count in its log,
# which must match the entries of its DRC report.
proc flowreport::route_violations {log report} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} $log]
    if {[llength $counts] == 0} {
        error "no violation count in the detailed route log"
    }
    set last [lindex $counts end]
    set listed [regexp -all -line {^violation type:} $report]
    if {$listed != $last} {
        error "the route log counts $last violations and its report lists $listed"
    }
    return $last
}
