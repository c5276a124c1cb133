# Power pulsing

source [file join [file dirname [info script]] .. .. tcl measure.tcl]

set standby {2e-6 12e-6}
set enable 12e-6
set reference 1e-6
set pulses {32e-6 42e-6 62e-6}

set shifts {}
set errors {}
foreach code {0 255} {
    lassign [measure::read_table [file join $env(SIGNOFF_DIR) pulsing_$code.txt] 6] \
        times in - slow - current

    # IN against its level before standby, away from the pulses
    set level [measure::mean_between $times $in 0.5e-6 $reference]
    set shift 0.0
    foreach time $times value $in {
        if {$time > [lindex $standby 0] && $time < [lindex $pulses 0]} {
            set shift [expr {max($shift, abs($value - $level))}]
        }
    }
    set shift_mv [expr {1e3 * $shift}]
    set standby_ua [expr {-1e6 * [measure::mean_between $times $current 10e-6 [lindex $standby 1]]}]
    set active_ua [expr {-1e6 * [measure::mean_between $times $current 0.2e-6 $reference]}]
    puts "pulsing: trim $code, IN shift [format %.2f $shift_mv] mV,\
        supply [format %.1f $active_ua] uA active, [format %.1f $standby_ua] uA standby"
    lappend shifts $shift_mv

    # gain after enable against the pulse before standby
    set peaks {}
    foreach time [concat $reference $pulses] {
        set baseline [measure::mean_between $times $slow [expr {$time - 200e-9}] $time]
        lappend peaks [lindex [measure::peak $times $slow $baseline $time [expr {$time + 600e-9}]] 0]
    }
    set settled [lindex $peaks 0]
    foreach peak [lrange $peaks 1 end] time $pulses {
        set error [expr {100 * abs($peak - $settled) / $settled}]
        puts "pulsing: trim $code, [format %.0f [expr {($time - $enable) * 1e6}]] us after enable,\
            gain error [format %.3f $error] %"
        lappend errors $error
    }
}

puts "in_shift_mv = [format %.3f [measure::worst $shifts "" 20]]"
puts "gain_error_pct = [format %.4f [measure::worst $errors "" 1.0]]"
