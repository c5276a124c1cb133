# Low-gain linearity

source [file join [file dirname [info script]] .. .. tcl measure.tcl]

set pulse_time 200e-9
set charges {1 2 5 10 20 50 100 200}
set inls {}
foreach code {0 255} {
    set peaks {}
    foreach charge $charges {
        lassign [measure::read_table [file join $env(SIGNOFF_DIR) inl_${code}_$charge.txt] 2] \
            times slow
        set baseline [measure::mean_between $times $slow 100e-9 $pulse_time]
        lassign [measure::peak $times $slow $baseline] peak peak_time
        lappend peaks $peak
        if {$charge == 200} {
            # tail 1 us after the peak, against the peak
            set tail [expr {[measure::mean_between $times $slow \
                [expr {$peak_time + 0.95e-6}] [expr {$peak_time + 1.05e-6}]] - $baseline}]
            puts "inl: trim $code, 200 pe peak [format %.2f [expr {1e3 * $peak}]] mV,\
                tail 1 us later [format %.1f [expr {100 * $tail / $peak}]] %"
        }
    }
    set inl [measure::inl_percent $charges $peaks]
    puts "inl: trim $code, INL [format %.3f $inl] %"
    lappend inls $inl
}

puts "inl_pct = [format %.4f [measure::worst $inls "" 1.5]]"
