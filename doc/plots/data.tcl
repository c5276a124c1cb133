# Plot data from a sign-off run and a datasheet run

source [file join [file dirname [info script]] .. .. tcl measure.tcl]

lassign $argv run datasheet_run out
if {$out eq ""} {
    error "usage: tclsh data.tcl SIGNOFF_SPEC DATASHEET_SPEC OUT"
}
file mkdir $out
set pulse_time 200e-9
set corners {tt ss_cold ff_hot}

proc baseline_and_peak {times values} {
    set baseline [measure::mean_between $times $values 100e-9 $::pulse_time]
    set peak [lindex [measure::peak $times $values $baseline $::pulse_time] 0]
    return [list $baseline $peak]
}

# slow pulses above their baseline, in mV against ns from the charge, a
# file each, since every run has its own time steps
foreach corner $corners {
    foreach n {1 3 10} {
        lassign [measure::read_table [file join $datasheet_run pulses $corner pulse_$n.txt] 2] times slow
        lassign [baseline_and_peak $times $slow] baseline
        set table [open [file join $out pulses_${corner}_$n.dat] w]
        foreach t $times value $slow {
            puts $table "[expr {1e9 * ($t - $pulse_time)}] [expr {1e3 * ($value - $baseline)}]"
        }
        close $table
    }
    puts "data: pulses at $corner"
}

# low-gain peaks and their distance from the best-fit line
set charges {1 2 5 10 20 50 100 200}
set table [open [file join $out linearity.dat] w]
puts $table "# charge_pe then, for each corner at trim 0, peak_mv and deviation_pct of the fitted full scale"
set rows {}
foreach corner $corners {
    set peaks {}
    foreach charge $charges {
        lassign [measure::read_table [file join $run inl $corner inl_0_$charge.txt] 2] times slow
        lappend peaks [lindex [baseline_and_peak $times $slow] 1]
    }
    lassign [measure::line_fit $charges $peaks] slope intercept
    set span [expr {$slope * ([lindex $charges end] - [lindex $charges 0])}]
    set column {}
    foreach charge $charges peak $peaks {
        lappend column [list [expr {1e3 * $peak}] [expr {100.0 * ($peak - $slope * $charge - $intercept) / $span}]]
    }
    lappend rows $column
}
for {set i 0} {$i < [llength $charges]} {incr i} {
    set line [lindex $charges $i]
    foreach column $rows {
        append line " " [join [lindex $column $i] " "]
    }
    puts $table $line
}
close $table
puts "data: low-gain linearity"

# Fine thresholds in pe: the fine DAC's levels, placed on the line through
# the bisected thresholds of codes 0 and 15.
foreach trim {0 255} {
    lassign [measure::read_table [file join $run threshold tt levels_$trim.txt] 3] codes levels found
    lassign [measure::read_table [file join $run threshold tt fires_$trim.txt] 3] fired_codes fired_pe fired_found
    set bisected [dict create]
    foreach code $fired_codes charge $fired_pe {
        dict set bisected [expr {int($code)}] $charge
    }
    foreach end {0 15} {
        if {![dict exists $bisected $end]} {
            error "data: no bisected threshold of code $end at trim $trim"
        }
    }
    set pe_per_mv [expr {([dict get $bisected 15] - [dict get $bisected 0]) / ([lindex $levels 15] - [lindex $levels 0])}]
    set table [open [file join $out threshold_$trim.dat] w]
    foreach code $codes level $levels flag $found {
        puts $table "$code [expr {[dict get $bisected 0] + $pe_per_mv * ($level - [lindex $levels 0])}] $flag"
    }
    close $table
    set table [open [file join $out fires_$trim.dat] w]
    foreach code $fired_codes charge $fired_pe flag $fired_found {
        puts $table "$code $charge $flag"
    }
    close $table
    puts "data: fine thresholds at trim $trim"
}
