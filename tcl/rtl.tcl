# Logic benches in Icarus

package provide rtl 1.0

namespace eval rtl {
    namespace export *
}

# Compile the sources into dir and run the top module with the given
# plusargs. Returns what the bench printed. A compile error, a fatal stop or
# a crash raises an error.
proc rtl::run {dir top sources {plusargs {}}} {
    file mkdir $dir
    set image [file join $dir $top.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$sources 2>@1} message]} {
        error "$top: iverilog failed: $message"
    }
    if {[catch {exec vvp -n $image {*}$plusargs 2>@1} output]} {
        error "$top: vvp failed: $output"
    }
    return $output
}

# Read the figure "name = N" from a bench's output, which must also hold
# its end line. A missing, repeated or garbled figure raises an error.
proc rtl::figure {output name end} {
    if {[lsearch -exact [split $output \n] $end] < 0} {
        error "$name: the bench did not reach '$end'"
    }
    set lines [regexp -all -inline -line "^[string map {. \\.} $name] = .*\$" $output]
    if {[llength $lines] != 1} {
        error "$name: expected one line '$name = N', found [llength $lines]"
    }
    set value [string trim [lindex [split [lindex $lines 0] =] 1]]
    if {![string is digit -strict $value]} {
        error "$name: not a count: '$value'"
    }
    return [scan $value %d]
}

# Read the lines "code K found N" of all 16 codes from a bench's output,
# which must also hold its end line. Returns the counts, code 0 first. A
# missing, repeated or garbled line raises an error.
proc rtl::found {output end} {
    if {[lsearch -exact [split $output \n] $end] < 0} {
        error "found: the bench did not reach '$end'"
    }
    set counts [dict create]
    foreach line [regexp -all -inline -line {^code .*$} $output] {
        if {![regexp {^code (\d+) found (\d+)$} $line -> code count]} {
            error "found: garbled line '$line'"
        }
        set code [scan $code %d]
        if {$code > 15 || [dict exists $counts $code]} {
            error "found: code $code out of range or repeated"
        }
        dict set counts $code [scan $count %d]
    }
    set result {}
    for {set code 0} {$code < 16} {incr code} {
        if {![dict exists $counts $code]} {
            error "found: no line for code $code"
        }
        lappend result [dict get $counts $code]
    }
    return $result
}
