# Channel figures

source [file join [file dirname [info script]] .. .. tcl measure.tcl]

set vdd $env(SIGNOFF_VDD)
set window 150e-9
set slow_mv_per_pe 10.0

puts "channel: reading the transient"
lassign [measure::read_table [file join $env(SIGNOFF_DIR) channel.txt] 18] \
    times slow - trig - done - power - fine3 - fine2 - fine1 - fine0
set errors 0

# The search must finish. The deck fires 1, 3 and 10 pe 2, 4 and 6 us
# after DONE.
if {[catch {measure::crossing $times $done [expr {$vdd / 2}] rise} done_time]} {
    puts "channel: no DONE"
    incr errors
    set done_time [lindex $times end]
}
set pulses {}
foreach delay {2e-6 4e-6 6e-6} charge {1 3 10} {
    lappend pulses [list [expr {$done_time + $delay}] $charge]
}

set code 0
foreach bit {3 2 1 0} {
    set level [lindex [set fine$bit] end]
    set code [expr {$code | (($level > $vdd / 2) << $bit)}]
}
puts "channel: DONE at [format %.2f [expr {$done_time * 1e6}]] us, FINE $code"

# trigger edges after DONE
set edges {}
foreach edge [measure::crossings $times $trig [expr {$vdd / 2}] rise] {
    if {$edge > $done_time} {
        lappend edges $edge
    }
}
foreach edge $edges {
    set owner 0
    foreach pulse $pulses {
        lassign $pulse time charge
        if {$edge >= $time && $edge <= $time + $window} {
            set owner 1
        }
    }
    if {!$owner} {
        puts "channel: TRIG at [format %.3f [expr {$edge * 1e6}]] us with no pulse"
        incr errors
    }
}

# every pulse triggers, and its slow peak is in range
foreach pulse $pulses {
    lassign $pulse time charge
    set fired 0
    foreach edge $edges {
        if {$edge >= $time && $edge <= $time + $window} {
            set fired 1
            puts "channel: $charge pe triggers after [format %.1f [expr {($edge - $time) * 1e9}]] ns"
        }
    }
    if {!$fired} {
        puts "channel: $charge pe gives no TRIG"
        incr errors
    }
    set baseline [measure::mean_between $times $slow [expr {$time - 100e-9}] $time]
    set peak [measure::peak $times $slow $baseline $time [expr {$time + 500e-9}]]
    set peak_mv [expr {1e3 * [lindex $peak 0]}]
    puts "channel: $charge pe slow peak [format %.2f $peak_mv] mV"
    set expected [expr {$charge * $slow_mv_per_pe}]
    if {$peak_mv < 0.5 * $expected || $peak_mv > 1.5 * $expected} {
        puts "channel: $charge pe slow peak out of range"
        incr errors
    }
}

# mean power over the pulses, for the log
set pulses_mw [expr {1e3 * [measure::mean_between $times $power $done_time [lindex $times end]]}]
puts "channel: mean power from DONE to the end, IN still settling, [format %.3f $pulses_mw] mW"

# active power on the settled channel, at rest
lassign [measure::read_table [file join $env(SIGNOFF_DIR) settled.txt] 2] settled_times settled_power
set active_mw [expr {1e3 * [measure::mean_between $settled_times $settled_power 2e-6 3e-6]}]
puts "channel: active power on the settled channel at rest [format %.3f $active_mw] mW"

puts "errors = $errors"
puts "active_mw = [format %.4f $active_mw]"
