# Slow peaks of 1, 3 and 10 pe

source [file join [file dirname [info script]] .. .. tcl measure.tcl]

set pulse_time 200e-9
foreach n {1 3 10} {
    lassign [measure::read_table [file join $env(SIGNOFF_DIR) pulse_$n.txt] 2] times slow
    set baseline [measure::mean_between $times $slow 100e-9 $pulse_time]
    lassign [measure::peak $times $slow $baseline $pulse_time] peak peak_time
    puts "pulses: $n pe, peak [format %.2f [expr {1e3 * $peak}]] mV at\
        [format %.1f [expr {1e9 * ($peak_time - $pulse_time)}]] ns from [format %.4f $baseline] V"
    puts "peak_${n}_mv = [format %.3f [expr {1e3 * $peak}]]"
}
