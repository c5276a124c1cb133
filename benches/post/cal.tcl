# Calibration injection

source [file join [file dirname [info script]] .. .. tcl measure.tcl]

set pe_time 200e-9
set enable_time 1.2e-6
set inject_time 2.2e-6
set disable_time 3.2e-6
set restore_time 4.2e-6
set end_time 5.0e-6
set fall 0.04406
set trig_level [expr {$env(SIGNOFF_VDD) / 2.0}]
set gate_level 0.3

# baseline over the 100 ns before a time
proc baseline {times values time} {
    measure::mean_between $times $values [expr {$time - 100e-9}] $time
}

set steps {}
set edges 0
set charges {}
set ratios {}
set leakages {}
foreach code {0 255} {
    puts "cal: trim code $code"
    lassign [measure::read_table [file join $env(SIGNOFF_DIR) cal_$code.txt] 12] \
        times slow - trig - current - leak - series - shunt

    # reference: one SiPM photoelectron
    set base [baseline $times $slow $pe_time]
    set pe_mv [expr {1e3 * [lindex [measure::peak $times $slow $base $pe_time $enable_time] 0]}]
    puts "cal: trim $code, SiPM photoelectron [format %.3f $pe_mv] mV on SLOW"

    # steps and trigger edges on enabling and disabling
    foreach {edge edge_time next_time} [list enabling $enable_time $inject_time \
                                            disabling $disable_time $restore_time] {
        set base [baseline $times $slow $edge_time]
        set step [lindex [measure::excursion $times $slow $base $edge_time $next_time] 0]
        set step_pe [expr {1e3 * $step / $pe_mv}]
        set fired [measure::edges_between $times $trig $trig_level $edge_time $next_time]
        puts "cal: trim $code, $edge moves SLOW by [format %+.4f $step_pe] pe, $fired TRIG edges"
        lappend steps [expr {abs($step_pe)}]
        incr edges $fired
    }

    # injected photoelectron: charge from CAL_IN and peak on SLOW
    set charge [measure::integral $times $current [expr {$inject_time - 50e-9}] $disable_time]
    set per_volt [expr {1e12 * abs($charge) / $fall}]
    set base [baseline $times $slow $inject_time]
    set injected_mv [expr {1e3 * [lindex [measure::peak $times $slow $base $inject_time $disable_time] 0]}]
    set ratio [expr {$injected_mv / $pe_mv}]
    puts "cal: trim $code, [format %.2f [expr {1e15 * abs($charge)}]] fC injected ([format %.4f $per_volt] pC/V),\
        [format %.3f $injected_mv] mV on SLOW, [format %.4f $ratio] of a SiPM photoelectron"
    lappend charges $per_volt
    lappend ratios $ratio

    # CAL_IN returning while disabled
    set base [baseline $times $slow $restore_time]
    set step [lindex [measure::excursion $times $slow $base $restore_time $end_time] 0]
    puts "cal: trim $code, CAL_IN rising while disabled moves SLOW by [format %+.4f [expr {1e3 * $step / $pe_mv}]] pe"

    # leakage of the disabled copy, settled, before enabling
    set leakage [expr {1e12 * abs([measure::mean_between $times $leak 1.0e-6 $enable_time])}]
    puts "cal: trim $code, disabled injector draws [format %.3f $leakage] pA from IN"
    lappend leakages $leakage

    # break before make: each closing gate passes gate_level after the opening one
    set shunt_off [measure::crossing $times $shunt $gate_level fall $enable_time]
    set series_on [measure::crossing $times $series $gate_level rise $enable_time]
    set series_off [measure::crossing $times $series $gate_level fall $disable_time]
    set shunt_on [measure::crossing $times $shunt $gate_level rise $disable_time]
    puts "cal: trim $code, gates through $gate_level V: series closes\
        [format %.3f [expr {1e9 * ($series_on - $shunt_off)}]] ns after the shunt opens,\
        shunt closes [format %.3f [expr {1e9 * ($shunt_on - $series_off)}]] ns after the series switch opens"
}

puts "enable_step_pe = [format %.5f [measure::worst $steps "" 0.1]]"
puts "trigger_edges = $edges"
puts "charge_pc_per_v = [format %.4f [measure::furthest $charges 1.0]]"
puts "injected_ratio = [format %.4f [measure::furthest $ratios 1.0]]"
puts "leakage_pa = [format %.3f [measure::worst $leakages "" 1000]]"
