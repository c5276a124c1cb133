# High-gain conversion gain

source [file join [file dirname [info script]] .. .. tcl measure.tcl]

set pulse_time 200e-9
set gains {}
foreach code {0 255} {
    puts "gain: trim code $code"
    lassign [measure::read_table [file join $env(SIGNOFF_DIR) gain_$code.txt] 4] \
        times slow - pa
    set slow_base [measure::mean_between $times $slow 100e-9 $pulse_time]
    set pa_base [measure::mean_between $times $pa 100e-9 $pulse_time]
    set slow_mv [expr {1e3 * [lindex [measure::peak $times $slow $slow_base] 0]}]
    set pa_mv [expr {1e3 * [lindex [measure::peak $times $pa $pa_base] 0]}]
    puts "gain: trim $code, SLOW baseline [format %.3f $slow_base] V, PA rest [format %.3f $pa_base] V"
    puts "gain: trim $code, PA step [format %.2f $pa_mv] mV, SLOW peak [format %.3f $slow_mv] mV"
    lappend gains [measure::gain $slow_mv 1]
}

puts "hg_mv_per_pe = [format %.4f [measure::worst $gains 7.5 12.5]]"
