# Phase margins

source [file join [file dirname [info script]] .. .. tcl measure.tcl]

proc margin {loop code level} {
    measure::margin_from_files [file join $::env(SIGNOFF_DIR) loop_${loop}_${code}_$level]
}

# The stability bench measures every loop in the default PEAK setting at
# both gains; the stability_peak bench (argument peak) measures the slow
# shaper's two loops in the other settings at high gain.
set part [expr {[llength $argv] > 0 ? [lindex $argv 0] : "default"}]
if {$part ni {default peak}} {
    error "stability: part must be default or peak, got '$part'"
}

proc slow_margins {loop name settings} {
    set margins {}
    foreach code {0 255} {
        foreach {level setting} $settings {
            set pm [measure::margin_from_files \
                [file join $::env(SIGNOFF_DIR) loop_${loop}_${code}_${level}_$setting]]
            puts "stability: $name, trim $code, gain $level, PEAK $setting: [format %.1f $pm] degrees"
            lappend margins $pm
        }
    }
    return $margins
}

if {$part eq "peak"} {
    set settings {1 00 1 10 1 11}
    puts "slow_peak_pm_deg = [format %.2f [measure::worst [slow_margins slow "slow follower" $settings] 45 {}]]"
    puts "slow_buffer_peak_pm_deg = [format %.2f [measure::worst [slow_margins sbuf "slow buffer" $settings] 45 {}]]"
    exit 0
}

set figures {
    preamp_hg_pm_deg {pa 1}
    preamp_lg_pm_deg {pa 0}
    buffer_pm_deg {buf {1 0}}
    fast_pm_deg {fast {1 0}}
    fine_dac_pm_deg {dac {1 0}}
    level_shift_pm_deg {ls {1 0}}
    zero_cross_pm_deg {zc {1 0}}
}
foreach {figure setting} $figures {
    lassign $setting loop levels
    set margins {}
    foreach code {0 255} {
        foreach level $levels {
            set pm [margin $loop $code $level]
            puts "stability: $loop loop, trim $code, gain $level: [format %.1f $pm] degrees"
            lappend margins $pm
        }
    }
    puts "$figure = [format %.2f [measure::worst $margins 45 {}]]"
}

set settings {1 01 0 01}
puts "slow_pm_deg = [format %.2f [measure::worst [slow_margins slow "slow follower" $settings] 45 {}]]"
puts "slow_buffer_pm_deg = [format %.2f [measure::worst [slow_margins sbuf "slow buffer" $settings] 45 {}]]"
