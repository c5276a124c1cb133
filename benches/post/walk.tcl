# Trigger time walk in both modes

source [file join [file dirname [info script]] .. .. tcl measure.tcl]

set vdd $env(SIGNOFF_VDD)
set figures {0 {le_walk_ns leading-edge} 1 {walk_ns peak-timed}}
foreach {level names} $figures {
    lassign $names walk_name mode
    puts "walk: reading the $mode transient"
    lassign [measure::read_table [file join $env(SIGNOFF_DIR) walk_$level.txt] 8] \
        times fire - trig - supply - current

    # delay from each charge step to its TRIG edge
    set delays {}
    foreach {charge level_v after} {1 0.5 0 10 6.0 1e-6} {
        set injected [measure::crossing $times $fire $level_v rise $after]
        set edge [measure::crossing $times $trig [expr {$vdd / 2}] rise $injected]
        set delay [expr {($edge - $injected) * 1e9}]
        if {$delay > 200} {
            error "walk: no TRIG within 200 ns of the $charge pe pulse, $mode mode"
        }
        puts "walk: $mode, $charge pe triggers [format %.2f $delay] ns after injection"
        lappend delays $delay
    }
    puts "$walk_name = [format %.3f [measure::walk $delays]]"

    # Rest power for the log, from 50 ns, once the start from the
    # operating point is past, to the first charge at 300 ns. The power
    # bench holds every mode's figure.
    set power [measure::supply_power $times $supply $current 50e-9 300e-9]
    puts "walk: $mode, [format %.4f [expr {1e3 * $power}]] mW at rest"
}
