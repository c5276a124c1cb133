# Slow peaking in every PEAK setting

source [file join [file dirname [info script]] .. .. tcl measure.tcl]

# The charge leaves the SiPM model during FIRE's step, 200 to 200.5 ns.
set pulse_time 200.25e-9
set baseline_from 100e-9
set baseline_to 200e-9
set settings {00 50 01 100 10 150 11 200}

set gains {}
set charges {}
set baselines {}
foreach {setting nominal} $settings {
    set delays {}
    foreach code {0 255} {
        lassign [measure::read_table [file join $env(SIGNOFF_DIR) pulse_${setting}_$code.txt] 2] times slow
        set baseline [measure::mean_between $times $slow $baseline_from $baseline_to]
        lassign [measure::peaking_time $times $slow $baseline $pulse_time] peak delay
        lassign [measure::read_table [file join $env(SIGNOFF_DIR) noise_${setting}_$code.txt] 2] frequencies densities
        set enc [measure::enc_pe $frequencies $densities $peak]
        puts "peak: PEAK $setting, trim $code: peak [format %.3f [expr {1e3 * $peak}]] mV\
            [format %.1f [expr {1e9 * $delay}]] ns after the charge, baseline [format %.3f $baseline] V,\
            ENC [format %.4f $enc] pe rms (estimate from .noise)"
        lappend delays [expr {1e9 * $delay}]
        lappend gains [measure::gain [expr {1e3 * $peak}] 1]
        lappend charges $enc
        lappend baselines $baseline
    }
    set low [expr {0.9 * $nominal}]
    set high [expr {1.1 * $nominal}]
    puts "peaking_${nominal}_ns = [format %.2f [measure::worst $delays $low $high]]"
}

puts "hg_mv_per_pe = [format %.4f [measure::worst $gains 7.5 12.5]]"
puts "enc_pe = [format %.5f [measure::worst $charges "" 0.1]]"
puts "baseline_v = [format %.4f [measure::worst $baselines 0.4 0.6]]"
