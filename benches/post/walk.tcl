# Fast-path time walk

source [file join [file dirname [info script]] .. .. tcl measure.tcl]

set vdd $env(SIGNOFF_VDD)
puts "walk: reading the transient"
lassign [measure::read_table [file join $env(SIGNOFF_DIR) walk.txt] 4] times fire - trig

# delay from each charge step to its TRIG edge
set delays {}
foreach {charge level after} {1 0.5 0 10 6.0 1e-6} {
    set injected [measure::crossing $times $fire $level rise $after]
    set edge [measure::crossing $times $trig [expr {$vdd / 2}] rise $injected]
    set delay [expr {($edge - $injected) * 1e9}]
    if {$delay > 200} {
        error "walk: no TRIG within 200 ns of the $charge pe pulse"
    }
    puts "walk: $charge pe triggers [format %.2f $delay] ns after injection"
    lappend delays $delay
}

puts "walk_ns = [format %.3f [measure::walk $delays]]"
