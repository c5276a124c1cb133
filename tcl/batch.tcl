# ngspice in batch

package provide batch 1.0

namespace eval batch {
    namespace export *
}

# Write a deck into dir, run ngspice on it there, and fail on any ngspice
# error in its log. label starts every message.
proc batch::simulate {dir label name text} {
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    if {[catch {exec sh -c "cd [list $dir] && ngspice -b [list $deck]" >& $log} message]} {
        error "$label: ngspice failed on $name.sp: $message"
    }
    set channel [open $log r]
    set lines [read $channel]
    close $channel
    foreach line [split $lines \n] {
        if {[regexp -nocase {^\s*error|simulation interrupted|aborted|doAnalyses} $line]} {
            error "$label: ngspice on $name.sp: $line"
        }
    }
}
