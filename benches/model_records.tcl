# Long slow-path records on the Verilog-A model
# run: make model-linearity model-train

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl measure.tcl]
source [file join $root tcl batch.tcl]

lassign $argv record fit_dir out_dir
if {$record ni {linearity train} || $out_dir eq ""} {
    puts stderr "usage: tclsh benches/model_records.tcl linearity|train FIT_DIR OUT_DIR"
    exit 2
}
set fit_dir [file normalize $fit_dir]
set out_dir [file normalize $out_dir]
set osdi [file join $root build model slow_path.osdi]
if {![file exists $osdi]} {
    puts stderr "records: no compiled model $osdi"
    exit 1
}
file mkdir $out_dir
set pulse_time 200e-9

# run one deck in batch
proc simulate {name text} {
    batch::simulate $::out_dir records $name $text
}

# find the fitted corners, one folder each, as the bench model leaves them
set cards {}
foreach folder [lsort [glob -nocomplain -directory $fit_dir -type d *]] {
    set card [file join $folder slow_path_model.spice]
    if {[file exists $card]} {
        lappend cards [file tail $folder] $card
    }
}
if {[llength $cards] == 0} {
    puts stderr "records: no slow_path_model.spice under $fit_dir"
    exit 1
}

# charges of the linearity record: every pe to 10, then every 5 pe to 200
set charges {}
for {set charge 1} {$charge <= 10} {incr charge} {
    lappend charges $charge
}
for {set charge 15} {$charge <= 200} {incr charge 5} {
    lappend charges $charge
}

# low-gain linearity, one pulse a run from the operating point
proc linearity {corner card} {
    global osdi out_dir charges pulse_time
    set runs ""
    foreach charge $charges {
        append runs "alterparam npe=$charge\nreset\ntran 1n 1.5u 0 2n\nwrdata linearity_${corner}_$charge.txt v(slow)\n"
    }
    simulate linearity_$corner "Slow-path model, low-gain linearity
.include $card
.param npe=1
vfire fire 0 pwl(0 0 200n 0 200.5n {npe})
nslow fire pa slow slow_path_fit high_gain=0

.control
pre_osdi $osdi
set num_threads=1
${runs}.endc
.end"
    set peaks {}
    foreach charge $charges {
        lassign [measure::read_table [file join $out_dir linearity_${corner}_$charge.txt] 2] times slow
        set baseline [measure::mean_between $times $slow 100e-9 $pulse_time]
        lappend peaks [lindex [measure::peak $times $slow $baseline $pulse_time] 0]
    }
    lassign [measure::line_fit $charges $peaks] slope intercept
    set table [open [file join $out_dir linearity_$corner.txt] w]
    puts $table "# pe  peak_mV  deviation_pct_of_full_scale"
    set span [expr {$slope * ([lindex $charges end] - [lindex $charges 0])}]
    foreach charge $charges peak $peaks {
        set deviation [expr {100.0 * ($peak - $slope * $charge - $intercept) / $span}]
        puts $table [format "%4d %9.4f %8.4f" $charge [expr {1e3 * $peak}] $deviation]
    }
    close $table
    set inl [measure::inl_percent $charges $peaks]
    puts [format "linearity %s: %d charges from 1 to 200 pe, %.4f mV a pe, INL %.4f %%" \
        $corner [llength $charges] [expr {1e3 * $slope}] $inl]
    return $inl
}

# high-gain train of equal pulses at one rate: FIRE climbs one step a pulse
proc train {corner card charge period count} {
    global osdi out_dir pulse_time
    set points "0 0"
    for {set pulse 0} {$pulse < $count} {incr pulse} {
        set start [expr {$pulse_time + $pulse * $period}]
        append points [format " %.6e %g %.6e %g" $start [expr {$pulse * $charge}] \
            [expr {$start + 0.5e-9}] [expr {($pulse + 1) * $charge}]]
    }
    set stop [expr {$pulse_time + $count * $period}]
    set name train_${corner}_[expr {round($period * 1e9)}]ns
    simulate $name "Slow-path model, pulse train
.include $card
vfire fire 0 pwl($points)
nslow fire pa slow slow_path_fit high_gain=1

.control
pre_osdi $osdi
set num_threads=1
tran 1n [format %.6e $stop] 0 1n
wrdata $name.txt v(slow)
.endc
.end"
    lassign [measure::read_table [file join $out_dir $name.txt] 2] times slow
    set baseline [measure::mean_between $times $slow 100e-9 $pulse_time]
    set last_start [expr {$pulse_time + ($count - 1) * $period}]
    set first [lindex [measure::peak $times $slow $baseline $pulse_time [expr {$pulse_time + $period}]] 0]
    set last [lindex [measure::peak $times $slow $baseline $last_start $stop] 0]
    set level [expr {[lindex [measure::crossing_value $times $slow $last_start]] - $baseline}]
    return [list $first $last $level]
}

proc measure::crossing_value {times values at} {
    foreach time $times value $values {
        if {$time >= $at} {
            return $value
        }
    }
    error "crossing_value: no sample at $at"
}

set failed 0
if {$record eq "linearity"} {
    set summary [open [file join $out_dir linearity.txt] w]
    puts $summary "# corner  inl_pct"
    foreach {corner card} $cards {
        if {[catch {linearity $corner $card} inl]} {
            puts "linearity $corner: failed: $inl"
            puts $summary "$corner failed"
            set failed 1
            continue
        }
        puts $summary [format "%s %.4f" $corner $inl]
    }
    close $summary
} else {
    set charge 10
    set count 200
    set summary [open [file join $out_dir train.txt] w]
    puts $summary "# corner  period_ns  first_peak_mV  last_peak_mV  change_pct  level_before_last_mV"
    foreach {corner card} $cards {
        foreach period {2000e-9 1000e-9 500e-9 250e-9} {
            if {[catch {train $corner $card $charge $period $count} result]} {
                puts "train $corner [expr {round($period * 1e9)}] ns: failed: $result"
                set failed 1
                continue
            }
            lassign $result first last level
            set change [expr {100.0 * ($last - $first) / $first}]
            set line [format "%s %5.0f %8.3f %8.3f %7.3f %7.3f" $corner [expr {$period * 1e9}] \
                [expr {1e3 * $first}] [expr {1e3 * $last}] $change [expr {1e3 * $level}]]
            puts $summary $line
            puts [format "train %s: %d pulses of %d pe every %.0f ns, first peak %.3f mV, last %.3f mV (%+.3f %%), SLOW %.3f mV from its baseline before the last" \
                $corner $count $charge [expr {$period * 1e9}] [expr {1e3 * $first}] [expr {1e3 * $last}] $change [expr {1e3 * $level}]]
        }
    }
    close $summary
}
exit $failed
