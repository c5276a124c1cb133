# High-gain range: the largest charge within 1 % of the best-fit line

source [file join [file dirname [info script]] .. .. tcl datasheet.tcl]

set pulse_time 200e-9
set charges {1 2 5 10 15 20 25 30 40 50 60 80 100}
foreach code {0 255} {
    set peaks {}
    foreach n $charges {
        lassign [measure::read_table [file join $env(SIGNOFF_DIR) range_${code}_$n.txt] 4] times slow - pa
        set baseline [measure::mean_between $times $slow 100e-9 $pulse_time]
        set peak [lindex [measure::peak $times $slow $baseline $pulse_time] 0]
        set pa_baseline [measure::mean_between $times $pa 100e-9 $pulse_time]
        set pa_peak [lindex [measure::peak $times $pa $pa_baseline $pulse_time] 0]
        puts "hg_range: trim $code, $n pe, SLOW [format %.2f [expr {1e3 * $peak}]] mV,\
            PA [format %.1f [expr {1e3 * $pa_peak}]] mV from [format %.3f $pa_baseline] V"
        lappend peaks $peak
    }
    lassign [datasheet::linear_range $charges $peaks 1.0] range inside
    if {$inside} {
        puts "hg_range: trim $code stays within 1 % up to the largest charge run"
    }
    puts "hg_range_pe_$code = [format %.1f $range]"
}
