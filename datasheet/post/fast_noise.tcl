# Fast-path noise in pe and the rate of noise triggers at 0.5 pe

source [file join [file dirname [info script]] .. .. tcl datasheet.tcl]

set pulse_time 200e-9
set noise_pe {}
set rates {}
foreach code {0 255} {
    lassign [measure::read_table [file join $env(SIGNOFF_DIR) fast_$code.txt] 2] times fast
    set baseline [measure::mean_between $times $fast 100e-9 $pulse_time]
    set peak [lindex [measure::peak $times $fast $baseline $pulse_time] 0]
    lassign [measure::read_table [file join $env(SIGNOFF_DIR) fast_noise_$code.txt] 2] frequencies densities
    lassign [datasheet::rice_rate $frequencies $densities [expr {0.5 * $peak}]] rms zero_rate rate
    set pe [expr {$rms / $peak}]
    puts "fast_noise: trim $code, FAST [format %.2f [expr {1e3 * $peak}]] mV a pe,\
        noise [format %.3f [expr {1e3 * $rms}]] mV rms = [format %.4f $pe] pe,\
        zero crossings [format %.3g $zero_rate] /s, at 0.5 pe [format %.3g $rate] /s (estimate from .noise)"
    lappend noise_pe $pe
    lappend rates $rate
}

puts "fast_noise_pe = [format %.5f [tcl::mathfunc::max {*}$noise_pe]]"
puts "noise_trigger_rate_hz = [format %.4g [tcl::mathfunc::max {*}$rates]]"
