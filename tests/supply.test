# Supply sensing tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl supply.tcl]

set channel {* a channel
.subckt channel VDD VSS IN OUT
xbias VDD VSS bias bias_gen
xfilter buf ref
+ VSS trim_filter
xamp VDD VSS IN
+ OUT bias amp
.ends channel
.subckt other VDD VSS
xkeep VDD VSS keep
.ends other}

test sense-blocks {every instance on VDD is sensed, in order} -body {
    lindex [supply::sense $channel channel] 1
} -result {bias amp}

test sense-text {a continued instance is joined and its supply rerouted} -body {
    set text [lindex [supply::sense $channel channel] 0]
    list [regexp {vsense_amp VDD supply_amp 0\nxamp supply_amp VSS IN OUT bias amp} $text] \
        [regexp {xfilter buf ref VSS trim_filter} $text] \
        [regexp {xkeep VDD VSS keep} $text]
} -result {1 1 1}

test sense-other-port {VDD on another port fails} -body {
    supply::sense ".subckt channel VDD VSS\nxodd VSS VDD odd\n.ends" channel
} -returnCodes error -result {sense: xodd has VDD on a port other than its first}

test sense-missing {a missing subcircuit fails} -body {
    supply::sense ".subckt other VDD\nxa VDD a\n.ends" channel
} -returnCodes error -result {sense: no subcircuit channel}

test sense-empty {a subcircuit with no supplied instance fails} -body {
    supply::sense ".subckt channel VDD VSS\nxfilter a b VSS trim_filter\n.ends" channel
} -returnCodes error -result {sense: no instance of channel takes VDD}

cleanupTests
