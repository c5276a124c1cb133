# ngspice batch runner tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl batch.tcl]

set dir [file join [file dirname [file normalize [info script]]] .. build batch-test]
file mkdir $dir

puts "batch: a divider and a broken deck"

test batch-divider {a divider runs and writes its node} -body {
    batch::simulate $dir test divider "Divider
v1 a 0 1.8
r1 a b 1k
r2 b 0 2k
.control
set num_threads=1
op
print v(b)
.endc
.end"
    set channel [open [file join $dir divider.log] r]
    set text [read $channel]
    close $channel
    regexp {v\(b\) = ([-+0-9.eE]+)} $text - volts
    expr {abs($volts - 1.2) < 1e-6}
} -result 1

test batch-broken {an unknown model fails} -body {
    batch::simulate $dir test broken "Broken
v1 a 0 1.8
m1 a a 0 0 nomodel w=1u l=1u
.control
set num_threads=1
op
.endc
.end"
} -returnCodes error -match glob -result {test: ngspice*}

cleanupTests
