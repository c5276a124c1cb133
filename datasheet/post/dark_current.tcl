# Largest DC current from the SiPM that keeps the low-gain range to 200 pe

source [file join [file dirname [info script]] .. .. tcl datasheet.tcl]

set pulse_time 200e-9
set charges {1 2 5 10 20 50 100 200}
set currents {0 1 2 2.5 3 3.5 4 5}
set inls {}
foreach current $currents {
    set peaks {}
    foreach charge $charges {
        lassign [measure::read_table [file join $env(SIGNOFF_DIR) dark_${current}_$charge.txt] 4] \
            times slow - pa
        set baseline [measure::mean_between $times $slow 100e-9 $pulse_time]
        lappend peaks [lindex [measure::peak $times $slow $baseline $pulse_time] 0]
        if {$charge == 200} {
            set pa_rest [measure::mean_between $times $pa 100e-9 $pulse_time]
            set pa_top [lindex [measure::peak $times $pa 0 $pulse_time] 0]
        }
    }
    set inl [measure::inl_percent $charges $peaks]
    puts "dark_current: $current uA, PA rests at [format %.3f $pa_rest] V and reaches\
        [format %.3f $pa_top] V at 200 pe, INL 1 to 200 pe [format %.3f $inl] %"
    lappend inls $inl
}

# the specification's INL limit marks the end of the range
lassign [datasheet::largest_within $currents $inls 1.5] largest inside
if {$inside} {
    puts "dark_current: INL stays within 1.5 % up to the largest current run"
}
puts "dark_current_ua = [format %.3f $largest]"
