# Slow-path noise referred to input charge

source [file join [file dirname [info script]] .. .. tcl measure.tcl]

set pulse_time 200e-9
set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
set boltzmann 1.380649e-23

# a lone poly resistor must show its thermal noise
set log [open [file join $env(SIGNOFF_DIR) run.log] r]
set text [read $log]
close $log
if {![regexp {v\(rtest\) = ([-+0-9.eE]+)} $text - volts]} {
    error "noise: no operating point of the test resistor in run.log"
}
set ohms [expr {$volts / 1e-6}]
lassign [measure::read_table [file join $env(SIGNOFF_DIR) resistor.txt] 2] - densities
set ratio [expr {[lindex $densities 0] / sqrt(4 * $boltzmann * $kelvin * $ohms)}]
puts "noise: res_high_po of [format %.1f [expr {$ohms / 1e3}]] kohm gives [format %.3f $ratio] of its thermal noise"
if {$ratio < 0.8 || $ratio > 1.25} {
    error "noise: the poly resistor model is not making its thermal noise"
}

# refer the output noise to input charge at each trim end
set charges {}
foreach code {0 255} {
    lassign [measure::read_table [file join $env(SIGNOFF_DIR) signal_$code.txt] 2] times slow
    set baseline [measure::mean_between $times $slow 100e-9 $pulse_time]
    set peak [lindex [measure::peak $times $slow $baseline] 0]
    lassign [measure::read_table [file join $env(SIGNOFF_DIR) noise_$code.txt] 2] frequencies densities
    set enc [measure::enc_pe $frequencies $densities $peak]
    puts "noise: trim $code, [format %.3f [expr {1e3 * $peak}]] mV a pe,\
        ENC [format %.4f $enc] pe rms (estimate from .noise)"
    lappend charges $enc
}

puts "enc_pe = [format %.5f [measure::worst $charges "" 0.1]]"
