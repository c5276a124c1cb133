# Phase margins

source [file join [file dirname [info script]] .. .. tcl measure.tcl]

# complex columns {re im} from a wrdata file of complex vectors
proc complex_columns {path count} {
    set table [measure::read_table $path [expr {3 * $count}]]
    set frequencies [lindex $table 0]
    set columns {}
    for {set vector 0} {$vector < $count} {incr vector} {
        set pairs {}
        foreach re [lindex $table [expr {3 * $vector + 1}]] im [lindex $table [expr {3 * $vector + 2}]] {
            lappend pairs [list $re $im]
        }
        lappend columns $pairs
    }
    return [list $frequencies {*}$columns]
}

proc margin {loop code level} {
    set stem [file join $::env(SIGNOFF_DIR) loop_${loop}_${code}_$level]
    lassign [complex_columns ${stem}_v.txt 2] frequencies vx vy
    lassign [complex_columns ${stem}_i.txt 1] - current
    lassign [measure::loop_gain $vx $vy $current] magnitudes phases
    return [measure::phase_margin $frequencies $magnitudes $phases]
}

set figures {
    preamp_hg_pm_deg {pa 1}
    preamp_lg_pm_deg {pa 0}
    buffer_pm_deg {buf {1 0}}
    slow_pm_deg {slow {1 0}}
    fast_pm_deg {fast {1 0}}
    fine_dac_pm_deg {dac {1 0}}
    level_shift_pm_deg {ls {1 0}}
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
