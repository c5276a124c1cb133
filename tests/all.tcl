# Run every Tcl test

package require tcltest
namespace import ::tcltest::*

set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::failed $numTests(Failed)
}

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1 {*}$argv
runAllTests

if {$failed > 0} {
    puts "Tcl tests: $failed failed"
    exit 1
}
