# Time to a settled input and a quiet trigger, and standby power

source [file join [file dirname [info script]] .. .. tcl datasheet.tcl]

set ramp_end 1e-6
set standby_time 300e-6
set vdd $env(SIGNOFF_VDD)

lassign [measure::read_table [file join $env(SIGNOFF_DIR) power_up.txt] 6] times in - trig - current
set active_times {}
set active_in {}
set active_trig {}
foreach t $times v $in level $trig {
    if {$t < $standby_time} {
        lappend active_times $t
        lappend active_in $v
        lappend active_trig $level
    }
}

# settle within 1 mV of the level just before standby
set final [measure::mean_between $times $in [expr {$standby_time - 10e-6}] $standby_time]
set settled [datasheet::settle_time $active_times $active_in $final 1e-3]
if {$settled > $standby_time - 20e-6} {
    error "power_up: IN has not settled within 1 mV before standby"
}
set quiet [datasheet::last_crossing $active_times $active_trig [expr {0.5 * $vdd}]]
set trig_level [lindex $active_trig end]
puts "power_up: IN settles to [format %.4f $final] V at [format %.1f [expr {1e6 * $settled}]] us,\
    TRIG last moves at [format %.2f [expr {1e6 * $quiet}]] us and rests at [format %.2f $trig_level] V"
if {$trig_level > 0.5 * $vdd} {
    error "power_up: TRIG rests high"
}

# supply current before and after the enable drops
set active [measure::mean_between $times $current [expr {$standby_time - 10e-6}] $standby_time]
set standby [measure::mean_between $times $current 390e-6 400e-6]
set in_standby [measure::mean_between $times $in 390e-6 400e-6]
puts "power_up: active [format %.3f [expr {-1e3 * $active * $vdd}]] mW, standby\
    [format %.1f [expr {-1e6 * $standby * $vdd}]] uW, IN moves [format %.2f [expr {1e3 * ($in_standby - $final)}]] mV in standby"

puts "in_settle_us = [format %.1f [expr {1e6 * ($settled - $ramp_end)}]]"
puts "trig_quiet_us = [format %.2f [expr {1e6 * ($quiet - $ramp_end)}]]"
puts "standby_uw = [format %.1f [expr {-1e6 * $standby * $vdd}]]"
