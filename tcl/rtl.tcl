# Logic benches in Icarus

package provide rtl 1.0

namespace eval rtl {
    namespace export *
}

# Compile the sources into dir and run the top module. Returns what the
# bench printed. A compile error, a fatal stop or a crash raises an error.
proc rtl::run {dir top sources} {
    file mkdir $dir
    set image [file join $dir $top.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$sources 2>@1} message]} {
        error "$top: iverilog failed: $message"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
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
