# Low-gain linearity in every PEAK setting

source [file join [file dirname [info script]] .. .. tcl measure.tcl]

set pulse_time 200e-9
set charges {1 2 5 10 20 50 100 200}
foreach setting {00 01 10 11} {
    set inls {}
    foreach code {0 255} {
        set peaks {}
        foreach charge $charges {
            lassign [measure::read_table \
                [file join $env(SIGNOFF_DIR) inl_${setting}_${code}_$charge.txt] 2] times slow
            set baseline [measure::mean_between $times $slow 100e-9 $pulse_time]
            lappend peaks [lindex [measure::peak $times $slow $baseline $pulse_time] 0]
        }
        set inl [measure::inl_percent $charges $peaks]
        puts "inl_peak: PEAK $setting, trim $code, 200 pe peak\
            [format %.2f [expr {1e3 * [lindex $peaks end]}]] mV, INL [format %.3f $inl] %"
        lappend inls $inl
    }
    puts "inl_pct_$setting = [format %.4f [measure::worst $inls "" 1.5]]"
}
