# Supply sensing of the channel's blocks

package provide supply 1.0

namespace eval supply {
    namespace export *
}

# Rewrite the SPICE text of subcircuit $name so that every instance whose
# first port is VDD takes its supply through a zero-volt source named
# vsense_BLOCK, BLOCK being the instance name without its leading x.
# Returns the rewritten subcircuit and the list of sensed blocks. An
# instance with VDD on another port, or a missing subcircuit, fails.
proc supply::sense {text name} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set found 0
    set out {}
    set blocks {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            set found 1
            lappend out $line
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
        }
        if {!$inside || ![string match x* $first]} {
            lappend out $line
            continue
        }
        set instance [lindex $words 0]
        set block [string range $instance 1 end]
        if {[lindex $words 1] ne "VDD"} {
            if {"VDD" in $words} {
                error "sense: $instance has VDD on a port other than its first"
            }
            lappend out [join $words " "]
            continue
        }
        if {"VDD" in [lrange $words 2 end]} {
            error "sense: $instance has VDD on more than one port"
        }
        lappend out "vsense_$block VDD supply_$block 0"
        lappend out [join [lreplace $words 1 1 supply_$block] " "]
        lappend blocks $block
    }
    if {!$found} {
        error "sense: no subcircuit $name"
    }
    if {[llength $blocks] == 0} {
        error "sense: no instance of $name takes VDD"
    }
    return [list [join $out \n] $blocks]
}
