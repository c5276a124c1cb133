# Measurement library tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# synthetic waveforms
proc ramp {from to count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [expr {$from + ($to - $from) * $i / double($count - 1)}]
    }
    return $values
}

proc crrc {times amplitude tau delay baseline} {
    set values {}
    foreach t $times {
        set x [expr {($t - $delay) / $tau}]
        if {$x <= 0} {
            lappend values $baseline
        } else {
            lappend values [expr {$baseline + $amplitude * $x * exp(1 - $x)}]
        }
    }
    return $values
}

set scratch [makeDirectory measure_cases]

puts "measure: reading tables"

test read_table-good {columns come back in order} -body {
    set path [makeFile "1e-9 0.5 2\n2e-9 0.75 4\n" good.txt $scratch]
    measure::read_table $path
} -result {{1e-9 2e-9} {0.5 0.75} {2 4}}

test read_table-missing {a missing file fails} -body {
    measure::read_table [file join $scratch absent.txt]
} -returnCodes error -match glob -result {read_table: no file*}

test read_table-garbled {a word among numbers fails} -body {
    set path [makeFile "1e-9 0.5\n2e-9 nan\n" garbled.txt $scratch]
    measure::read_table $path
} -returnCodes error -match glob -result {*not a number*}

test read_table-ragged {a short line fails} -body {
    set path [makeFile "1e-9 0.5\n2e-9\n" ragged.txt $scratch]
    measure::read_table $path
} -returnCodes error -match glob -result {*has 1 fields, expected 2}

test read_table-empty {an empty file fails} -body {
    set path [makeFile "" empty.txt $scratch]
    measure::read_table $path
} -returnCodes error -match glob -result {*holds no data}

puts "measure: peak and gain"

set times [ramp 0 400e-9 401]

test peak-crrc {peak above baseline and its time} -body {
    lassign [measure::peak $times [crrc $times 0.010 50e-9 100e-9 0.5] 0.5] height time
    list [near $height 0.010 1e-6] [near $time 150e-9 1e-9]
} -result {1 1}

test peak-negative {a pulse of the wrong sign has no height} -body {
    lassign [measure::peak $times [crrc $times -0.010 50e-9 100e-9 0.5] 0.5] height time
    near $height 0.0 1e-9
} -result 1

test peak-window {a window picks the later, smaller pulse} -body {
    set values [crrc $times 0.010 20e-9 50e-9 0]
    set later [crrc $times 0.004 20e-9 250e-9 0]
    set sum [lmap a $values b $later {expr {$a + $b}}]
    lassign [measure::peak $times $sum 0 200e-9 400e-9] height time
    list [near $height 0.004 2e-5] [near $time 270e-9 2e-9]
} -result {1 1}

test peak-empty_window {a window with no sample fails} -body {
    measure::peak {0 1 2} {0 1 0} 0 5 6
} -returnCodes error -match glob -result {peak: no sample*}

test peak-lengths {unequal lists fail} -body {
    measure::peak {0 1 2} {0 1}
} -returnCodes error -result {peak: lists of unequal length}

# a coarse grid whose samples miss the true peak
set coarse {}
for {set i 0} {$i < 200} {incr i} {
    lappend coarse [expr {$i * 3.1e-9}]
}

test peaking_time-crrc {delay of the peak from the charge, between samples} -body {
    lassign [measure::peaking_time $coarse [crrc $coarse 0.010 50e-9 100.3e-9 0.5] 0.5 100.3e-9] height delay
    list [near $height 0.010 1e-6] [near $delay 50e-9 0.1e-9]
} -result {1 1}

test peaking_time-double {twice the time constant gives twice the delay} -body {
    lassign [measure::peaking_time $coarse [crrc $coarse 0.010 100e-9 100.3e-9 0.5] 0.5 100.3e-9] height delay
    near $delay 100e-9 0.2e-9
} -result 1

test peaking_time-charge {the delay counts from the charge, not from the record} -body {
    lassign [measure::peaking_time $coarse [crrc $coarse 0.010 50e-9 200.3e-9 0.5] 0.5 200.3e-9] height delay
    near $delay 50e-9 0.1e-9
} -result 1

test peaking_time-inverted {a pulse below the baseline fails} -body {
    measure::peaking_time $coarse [crrc $coarse -0.010 50e-9 100.3e-9 0.5] 0.5 100.3e-9
} -returnCodes error -match glob -result {*no pulse above the baseline}

test peaking_time-edge {a record that ends while rising fails} -body {
    measure::peaking_time [lrange $coarse 0 40] [lrange [crrc $coarse 0.010 50e-9 100.3e-9 0.5] 0 40] 0.5 100.3e-9
} -returnCodes error -match glob -result {*edge of the record}

test peaking_time-late {a charge after the record fails} -body {
    measure::peaking_time $coarse [crrc $coarse 0.010 50e-9 100.3e-9 0.5] 0.5 1e-6
} -returnCodes error -match glob -result {*no sample after the charge*}

test peaking_time-garbled {a word fails} -body {
    measure::peaking_time {0 1 2 3} {0 1 high 0} 0 0.5
} -returnCodes error -match glob -result {*not a number*}

test mean_between-window {mean over a window} -body {
    measure::mean_between {0 1 2 3 4} {1 1 3 5 9} 1 3
} -result 3.0

test mean_between-uneven {uneven steps are weighed by time} -body {
    near [measure::mean_between {0 1 3} {2 0 0} 0 3] [expr {1.0 / 3}] 1e-12
} -result 1

test mean_between-empty {a window with one sample fails} -body {
    measure::mean_between {0 1 2} {1 1 1} 1.5 6
} -returnCodes error -match glob -result {*fewer than two*}

test gain-value {millivolts a photoelectron} -body {
    measure::gain 44.0 4
} -result 11.0

test gain-zero {zero charge fails} -body {
    measure::gain 44.0 0
} -returnCodes error -match glob -result {*positive*}

test gain-garbled {a word fails} -body {
    measure::gain high 4
} -returnCodes error -match glob -result {*not a number*}

puts "measure: crossings and walk"

test crossing-rise {interpolated rising crossing} -body {
    near [measure::crossing {0 10 20 30} {0 0 1 1} 0.25 rise] 12.5 1e-9
} -result 1

test crossing-fall {a falling edge is found only as a fall} -body {
    set values {0 1 1 0}
    list [near [measure::crossing {0 10 20 30} $values 0.5 rise] 5 1e-9] \
         [near [measure::crossing {0 10 20 30} $values 0.5 fall] 25 1e-9]
} -result {1 1}

test crossing-after {crossings before the start time are skipped} -body {
    near [measure::crossing {0 10 20 30 40} {0 1 0 1 0} 0.5 rise 15] 25 1e-9
} -result 1

test crossing-none {no crossing fails} -body {
    measure::crossing {0 10 20} {0 0.1 0.2} 0.5 rise
} -returnCodes error -match glob -result {crossing: no rise*}

test crossing-direction {an unknown direction fails} -body {
    measure::crossing {0 10 20} {0 1 2} 0.5 up
} -returnCodes error -match glob -result {*rise or fall*}

test crossings-all {every rising crossing, and none twice} -body {
    set edges [measure::crossings {0 10 20 30 40} {0 1 0 1 0} 0.5 rise]
    list [llength $edges] [near [lindex $edges 0] 5 1e-9] [near [lindex $edges 1] 25 1e-9]
} -result {2 1 1}

test crossing-next {the next crossing after one just found} -body {
    set first [measure::crossing {0 10 20 30 40} {0 1 0 1 0} 0.5 rise]
    near [measure::crossing {0 10 20 30 40} {0 1 0 1 0} 0.5 rise $first] 25 1e-9
} -result 1

test walk-orders {walk is the spread, in either order} -body {
    list [measure::walk {12.0 7.0 9.0}] [measure::walk {7.0 9.0 12.0}]
} -result {5.0 5.0}

test walk-one {one delay fails} -body {
    measure::walk {7.0}
} -returnCodes error -match glob -result {*at least 2*}

test walk-crrc {walk of two CR-RC pulses against a fixed threshold} -body {
    # 1 and 10 units, tau 15 ns, threshold 0.5 unit: x e^(1-x) = 0.5 and 0.05
    set t [ramp 0 100e-9 10001]
    set small [measure::crossing $t [crrc $t 1.0 15e-9 10e-9 0] 0.5 rise]
    set large [measure::crossing $t [crrc $t 10.0 15e-9 10e-9 0] 0.5 rise]
    near [measure::walk [list $small $large]] [expr {15e-9 * (0.231961 - 0.0192958)}] 2e-11
} -result 1

puts "measure: linearity"

test line_fit-exact {a straight line is fitted exactly} -body {
    lassign [measure::line_fit {1 2 3 4} {3 5 7 9}] slope intercept
    list [near $slope 2 1e-12] [near $intercept 1 1e-12]
} -result {1 1}

test inl-point {one point off the line} -body {
    # fit of y = x with the point at x=50 raised by 2: residuals known
    set xs {0 25 50 75 100}
    set ys {0 25 52 75 100}
    lassign [measure::line_fit $xs $ys] slope intercept
    set expected [expr {100.0 * (52 - ($slope * 50 + $intercept)) / ($slope * 100)}]
    near [measure::inl_percent $xs $ys] $expected 1e-9
} -result 1

test inl-value {a bowed middle point gives a known INL} -body {
    # slope 1, intercept d/3, worst residual 2d/3 over a span of 2: 100 d / 3 %
    near [measure::inl_percent {0 1 2} {0 1.06 2}] 2.0 1e-9
} -result 1

test inl-flat {no span fails} -body {
    measure::inl_percent {1 2 3} {5 5 5}
} -returnCodes error -match glob -result {*no span*}

test inl-garbled {a word fails} -body {
    measure::inl_percent {1 2 3} {5 x 7}
} -returnCodes error -match glob -result {*not a number*}

test dnl-ideal {an ideal ramp has no DNL} -body {
    near [measure::dnl_lsb {0.0 1.0 2.0 3.0 4.0}] 0.0 1e-12
} -result 1

test dnl-step {one double step} -body {
    # steps 1 1 2 1 1, mean 1.2: worst is 2/1.2 - 1
    near [measure::dnl_lsb {0 1 2 4 5 6}] [expr {2 / 1.2 - 1}] 1e-12
} -result 1

test dnl-backward {a step backwards is more than 1 LSB} -body {
    expr {[measure::dnl_lsb {0 1 2 1.9 4 5}] > 1.0}
} -result 1

test dnl-short {too few codes fail} -body {
    measure::dnl_lsb {0 1}
} -returnCodes error -match glob -result {*at least 3*}

test largest_step-orders {largest step and monotonic flag, rising and falling} -body {
    list [measure::largest_step {0 1 3 4}] [measure::largest_step {4 3 1 0}]
} -result {{2 1} {2 1}}

test largest_step-backward {a backward step clears the flag} -body {
    lindex [measure::largest_step {0 1 0.5 4}] 1
} -result 0

puts "measure: phase margin"

# two-pole loop: 80 dB, poles at 1 kHz and at the unity-gain frequency
proc two_pole {f0 p1 p2} {
    set fs {}; set mags {}; set phases {}
    for {set exponent 0.0} {$exponent <= 9.0} {set exponent [expr {$exponent + 0.01}]} {
        set f [expr {pow(10, $exponent)}]
        set magnitude [expr {$f0 / (hypot(1, $f / $p1) * hypot(1, $f / $p2))}]
        lappend fs $f
        lappend mags [expr {20 * log10($magnitude)}]
        lappend phases [expr {-(atan($f / $p1) + atan($f / $p2)) * 180 / acos(-1)}]
    }
    return [list $fs $mags $phases]
}

test phase_margin-two_pole {two poles with the second near unity gain} -body {
    lassign [two_pole 1e4 1e3 7.86e6] fs mags phases
    # unity gain near 6.2 MHz: margin = 90 - atan(fu / p2)
    set margin [measure::phase_margin $fs $mags $phases]
    set unity [expr {1e7 / sqrt((1 + sqrt(1 + 4 * (1e7 / 7.86e6) ** 2)) / 2)}]
    near $margin [expr {90 - atan($unity / 7.86e6) * 180 / acos(-1)}] 0.5
} -result 1

test phase_margin-wrapped {a phase wrapped to +180 is unwrapped} -body {
    # +170 is -190; the crossing lies a quarter of the way, at -175
    near [measure::phase_margin {1 10 100 1000} {40 20 -60 -80} {-10 -170 170 150}] 5.0 1e-9
} -result 1

test phase_margin-positive {a loop that starts at 180 degrees fails} -body {
    lassign [two_pole 1e4 1e3 7.86e6] fs mags phases
    set flipped {}
    foreach phase $phases {lappend flipped [expr {$phase + 180}]}
    measure::phase_margin $fs $mags $flipped
} -returnCodes error -match glob -result {*not in negative feedback}

test phase_margin-no_crossing {a loop that never falls through 0 dB fails} -body {
    measure::phase_margin {1 10 100} {40 30 20} {0 -45 -90}
} -returnCodes error -match glob -result {*never falls*}

test phase_margin-garbled {a word fails} -body {
    measure::phase_margin {1 10 100} {40 x 20} {0 -45 -90}
} -returnCodes error -match glob -result {*not a number*}

# The amplifier is a transconductance gm with output impedance Zo, loaded
# by the network's input impedance Zy, which feeds v(Y) back to its input:
# T = gm (Zo || Zy). The double injection must find it from the two runs.
proc injected {gm zo zy} {
    # voltage run: v(X) - v(Y) = 1 and v(X) = -zo (gm + 1/zy) v(Y)
    set vy [expr {-1.0 / (1 + $zo * ($gm + 1.0 / $zy))}]
    set vx [expr {1 + $vy}]
    # current run: 1 A into the joined node, current into Y is v / zy
    set v [expr {1.0 / ($gm + 1.0 / $zo + 1.0 / $zy)}]
    set i [expr {$v / $zy}]
    list [list $vx 0] [list $vy 0] [list $i 0]
}

test loop_gain-resistive {double injection recovers gm (Zo || Zy)} -body {
    lassign [injected 1e-3 100e3 50e3] vx vy i
    lassign [measure::loop_gain [list $vx $vx] [list $vy $vy] [list $i $i]] magnitudes phases
    list [near [lindex $magnitudes 0] [expr {20 * log10(1e-3 * 100e3 * 50e3 / 150e3)}] 1e-9] \
         [near [lindex $phases 0] 0 1e-9]
} -result {1 1}

test loop_gain-sides {swapping the sides does not give the same loop gain} -body {
    lassign [injected 1e-3 100e3 50e3] vx vy i
    lassign [measure::loop_gain [list $vy $vy] [list $vx $vx] [list $i $i]] magnitudes
    near [lindex $magnitudes 0] [expr {20 * log10(1e-3 * 100e3 * 50e3 / 150e3)}] 1.0
} -result 0

test loop_gain-open {with no current into Y the loop gain is Tv} -body {
    # gm 1 mS into 100 kohm, Y a bare gate: T = 100
    set vy [expr {-1.0 / 101}]
    lassign [measure::loop_gain [list [list [expr {1 + $vy}] 0] {0.5 0}] [list [list $vy 0] {-0.25 0}] {{0 0} {0 0}}] magnitudes
    list [near [lindex $magnitudes 0] 40.0 1e-9] [near [lindex $magnitudes 1] 6.0206 1e-3]
} -result {1 1}

test loop_gain-garbled {a value that is not a pair fails} -body {
    measure::loop_gain {{1 0} {1 0}} {{-1 0} 7} {{1 0} {1 0}}
} -returnCodes error -match glob -result {*not a complex pair}

# Write a two-pole loop as the two wrdata files of a double injection with
# a bare gate on Y (no current through the break), so T = Tv = -v(X)/v(Y).
proc two_pole_files {stem f0 p1 p2} {
    set voltage {}
    set current {}
    for {set exponent 0.0} {$exponent <= 9.0} {set exponent [expr {$exponent + 0.01}]} {
        set f [expr {pow(10, $exponent)}]
        lassign [measure::complex_divide [list $f0 0] \
            [measure::complex_multiply [list 1 [expr {$f / $p1}]] [list 1 [expr {$f / $p2}]]]] re im
        append voltage "$f [expr {-$re}] [expr {-$im}] $f 1 0\n"
        append current "$f 0 0\n"
    }
    makeFile $voltage [file tail ${stem}_v.txt] [file dirname $stem]
    makeFile $current [file tail ${stem}_i.txt] [file dirname $stem]
}

test complex_columns-pairs {frequencies and one pair list a vector} -body {
    set path [makeFile "1 0.5 -0.5 1 2 0\n10 0.25 -1 10 3 1\n" pairs.txt $scratch]
    measure::complex_columns $path 2
} -result {{1 10} {{0.5 -0.5} {0.25 -1}} {{2 0} {3 1}}}

test complex_columns-short {a file with one vector too few fails} -body {
    set path [makeFile "1 0.5 -0.5\n10 0.25 -1\n" single.txt $scratch]
    measure::complex_columns $path 2
} -returnCodes error -match glob -result {*expected 6}

test margin_from_files-two_pole {the margin of a two-pole loop from its files} -body {
    two_pole_files [file join $scratch loop_a] 1e4 1e3 7.86e6
    set margin [measure::margin_from_files [file join $scratch loop_a]]
    set unity [expr {1e7 / sqrt((1 + sqrt(1 + 4 * (1e7 / 7.86e6) ** 2)) / 2)}]
    near $margin [expr {90 - atan($unity / 7.86e6) * 180 / acos(-1)}] 0.5
} -result 1

test margin_from_files-orders {a lower second pole gives the smaller margin} -body {
    two_pole_files [file join $scratch loop_b] 1e4 1e3 2e6
    set low [measure::margin_from_files [file join $scratch loop_b]]
    set high [measure::margin_from_files [file join $scratch loop_a]]
    list [expr {$low < $high - 10}] [near [measure::worst [list $low $high] 45 {}] $low 1e-9] \
        [near [measure::worst [list $high $low] 45 {}] $low 1e-9]
} -result {1 1 1}

test margin_from_files-missing {a missing current run fails} -body {
    file delete [file join $scratch loop_a_i.txt]
    measure::margin_from_files [file join $scratch loop_a]
} -returnCodes error -match glob -result {read_table: no file*}

puts "measure: extracted wiring"

set extracted {* cell, extracted
.subckt core IN PA VSS
X0 PA IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
Cw0 IN VSS 2e-15
Cw1 PA VSS 3.5f
Cw2 IN PA
+ 1e-15
C3 n1 VSS 9e-15
.ends core
.subckt other IN VSS
Cw0 IN VSS 1e-12
.ends other
}

test net_capacitance-nets {capacitors on a net, coupling counted on both} -body {
    set path [makeFile $extracted extracted.spice $scratch]
    list [near [measure::net_capacitance $path core IN] 3e-15 1e-21] \
        [near [measure::net_capacitance $path core PA] 4.5e-15 1e-21] \
        [near [measure::net_capacitance $path core {IN PA}] 6.5e-15 1e-21]
} -result {1 1 1}

test net_capacitance-subcircuit {only the named subcircuit counts} -body {
    set path [makeFile $extracted extracted.spice $scratch]
    near [measure::net_capacitance $path other IN] 1e-12 1e-18
} -result 1

test net_capacitance-none {a net with no capacitor fails} -body {
    set path [makeFile $extracted extracted.spice $scratch]
    measure::net_capacitance $path core GAIN
} -returnCodes error -match glob -result {*no capacitor*}

test net_capacitance-absent {a missing subcircuit fails} -body {
    set path [makeFile $extracted extracted.spice $scratch]
    measure::net_capacitance $path preamp_ota IN
} -returnCodes error -match glob -result {*no subcircuit*}

test net_capacitance-garbled {a capacitor value that is no number fails} -body {
    set path [makeFile ".subckt core IN VSS\nCw0 IN VSS lots\n.ends\n" garbled.spice $scratch]
    measure::net_capacitance $path core IN
} -returnCodes error -match glob -result {*not a number*}

test spice_number-suffixes {scale suffixes in either case} -body {
    list [measure::spice_number 2f] [measure::spice_number 1.5P] [measure::spice_number 3Meg] \
        [measure::spice_number 4e-15]
} -result {2e-15 1.5e-12 3000000.0 4e-15}

puts "measure: noise"

test enc-white {white noise over a brick-wall band} -body {
    # 1 uV/rtHz over 1 MHz is 1 mV rms; 10 mV a photoelectron gives 0.1 pe
    near [measure::enc_pe {0 1e6} {1e-6 1e-6} 0.010] 0.1 1e-9
} -result 1

test enc-double {twice the density gives twice the charge} -body {
    set one [measure::enc_pe {0 5e5 1e6} {1e-6 1e-6 1e-6} 0.010]
    set two [measure::enc_pe {0 5e5 1e6} {2e-6 2e-6 2e-6} 0.010]
    near [expr {$two / $one}] 2.0 1e-9
} -result 1

test enc-order {frequencies that fall fail} -body {
    measure::enc_pe {1e6 0} {1e-6 1e-6} 0.010
} -returnCodes error -match glob -result {*must rise}

test enc-sign {a negative signal fails} -body {
    measure::enc_pe {0 1e6} {1e-6 1e-6} -0.010
} -returnCodes error -match glob -result {*positive}

test enc-garbled {a word fails} -body {
    measure::enc_pe {0 1e6} {1e-6 nan} 0.010
} -returnCodes error -match glob -result {*not a number*}

puts "measure: worst of several"

test worst-range {the value beyond its limit wins, in either order} -body {
    list [measure::worst {9.0 13.0 11.0} 7.5 12.5] [measure::worst {11.0 13.0 9.0} 7.5 12.5]
} -result {13.0 13.0}

test worst-margin {the smaller margin wins, in either order} -body {
    list [measure::worst {9.0 11.5} 7.5 12.5] [measure::worst {11.5 9.0} 7.5 12.5]
} -result {11.5 11.5}

test worst-minimum {lowest phase margin, in either order} -body {
    list [measure::worst {50 47 60} 45 ""] [measure::worst {60 47 50} 45 ""]
} -result {47 47}

test worst-maximum {highest shift, in either order} -body {
    list [measure::worst {3 18 7} "" 20] [measure::worst {7 18 3} "" 20]
} -result {18 18}

test worst-no_limit {no limit fails} -body {
    measure::worst {1 2} "" ""
} -returnCodes error -match glob -result {*needs a limit}

puts "measure: threshold bisection"

proc comparator {threshold charge} {
    expr {$charge >= $threshold ? "fired" : "quiet"}
}

proc stuck_high {charge} {
    return high
}

proc garbled {charge} {
    return maybe
}

test bisect-threshold {finds a threshold within the tolerance} -body {
    set found [measure::bisect {comparator 0.37} 0.0 2.0 0.002]
    near $found 0.37 0.002
} -result 1

test bisect-high {a trigger high before the pulse reads as 0} -body {
    measure::bisect stuck_high 0.0 2.0 0.002
} -result 0.0

test bisect-low_end {a threshold at or below the low end reads as the low end} -body {
    measure::bisect {comparator -0.1} 0.0 2.0 0.002
} -result 0.0

test bisect-swapped {a trial that fires only below the threshold fails} -body {
    proc inverted {charge} {expr {$charge < 0.37 ? "fired" : "quiet"}}
    measure::bisect inverted 0.0 2.0 0.002
} -returnCodes error -match glob -result {*no trigger even at 2.0 pe}

test bisect-garbled {an unknown answer fails} -body {
    measure::bisect garbled 0.0 2.0 0.002
} -returnCodes error -match glob -result {*answered 'maybe'}

test bisect-bounds {bounds in the wrong order fail} -body {
    measure::bisect {comparator 0.37} 2.0 0.0 0.002
} -returnCodes error -match glob -result {*low < high*}

puts "measure: placing thresholds through bisected codes"

test place-line {codes between anchors follow their levels} -body {
    lmap value [measure::place {0 1 2 4 5} {0 0.1 2 0.3 4 0.9}] {format %.3f $value}
} -result {0.100 0.200 0.300 0.700 0.900}

test place-falling {levels that fall with the code place the same way} -body {
    lmap value [measure::place {5 4 2 1 0} {0 0.9 4 0.1}] {format %.3f $value}
} -result {0.900 0.740 0.420 0.260 0.100}

test place-anchor-order {anchors in either order give the same thresholds} -body {
    expr {[measure::place {0 1 2 3} {3 0.8 0 0.2}] eq [measure::place {0 1 2 3} {0 0.2 3 0.8}]}
} -result 1

test place-no-end {anchors without the last code fail} -body {
    measure::place {0 1 2 3} {0 0.2 2 0.6}
} -returnCodes error -match glob -result {*include codes 0 and 3}

test place-flat {two anchors at one level fail} -body {
    measure::place {1 0 2 1} {0 0.2 3 0.8}
} -returnCodes error -match glob -result {*same level}

test place-garbled {a word among the levels fails} -body {
    measure::place {0 x 2 3} {0 0.2 3 0.8}
} -returnCodes error -match glob -result {*not a number*}

puts "measure: error of repeated searches"

test search_error-counts {largest distance among found codes and the share beyond} -body {
    lmap value [measure::search_error {0.39 0.45 0.50 0.56 0.62} {3 10 80 7 0} 0.5 0.1] {format %.3f $value}
} -result {0.110 0.030}

test search_error-orders {the same codes listed in the other order} -body {
    lmap value [measure::search_error {0.62 0.56 0.50 0.45 0.39} {0 7 80 10 3} 0.5 0.1] {format %.3f $value}
} -result {0.110 0.030}

test search_error-above {a code found above the target counts by its distance} -body {
    lmap value [measure::search_error {0.45 0.61} {1 1} 0.5 0.1] {format %.3f $value}
} -result {0.110 0.500}

test search_error-none {no search found a code fails} -body {
    measure::search_error {0.45 0.5} {0 0} 0.5 0.1
} -returnCodes error -match glob -result {*no search*}

test search_error-fraction {a count that is not whole fails} -body {
    measure::search_error {0.45 0.5} {1.5 2} 0.5 0.1
} -returnCodes error -match glob -result {*not a count*}

test search_error-length {counts and thresholds of unequal length fail} -body {
    measure::search_error {0.45 0.5 0.55} {1 2} 0.5 0.1
} -returnCodes error -match glob -result {*unequal length}

puts "measure: slope at a crossing"

test slope_at_crossing-fall {a falling ramp gives its own negative slope} -body {
    set times [ramp 0 20e-9 201]
    set values [lmap t $times {expr {0.02 - 2e6 * $t}}]
    format %.4g [measure::slope_at_crossing $times $values 0.0 fall]
} -result -2e+06

test slope_at_crossing-after {the crossing after the given time, of two} -body {
    set times [ramp 0 40e-9 401]
    set values [lmap t $times {expr {$t < 20e-9 ? 1e6 * $t - 5e-3 : 0.03 - 3e6 * ($t - 20e-9)}}]
    list [format %.4g [measure::slope_at_crossing $times $values 0.0 rise]] \
        [format %.4g [measure::slope_at_crossing $times $values 0.0 fall 10e-9]]
} -result {1e+06 -3e+06}

test slope_at_crossing-none {no crossing fails} -body {
    measure::slope_at_crossing {0 1e-9 2e-9} {0.1 0.2 0.3} 0.0 fall
} -returnCodes error -match glob -result {crossing: no fall*}

puts "measure: supply power"

test supply_power-known {1.8 V at -2 mA delivers 3.6 mW} -body {
    set times [ramp 0 300e-9 31]
    set volts [lmap t $times {expr {1.8}}]
    set amps [lmap t $times {expr {-2e-3}}]
    format %.6g [measure::supply_power $times $volts $amps 50e-9 300e-9]
} -result 0.0036

test supply_power-window {only the window counts, a pulse after it is left out} -body {
    set times [ramp 0 400e-9 401]
    set volts [lmap t $times {expr {1.8}}]
    set amps [lmap t $times {expr {$t > 310e-9 ? -10e-3 : -1e-3}}]
    format %.6g [measure::supply_power $times $volts $amps 50e-9 300e-9]
} -result 0.0018

test supply_power-sign {current out of the source's positive end reads as negative power} -body {
    set times [ramp 0 300e-9 31]
    set volts [lmap t $times {expr {1.8}}]
    set amps [lmap t $times {expr {1e-3}}]
    format %.6g [measure::supply_power $times $volts $amps 0 300e-9]
} -result -0.0018

test supply_power-short {unequal lists fail} -body {
    measure::supply_power {0 1e-9 2e-9} {1.8 1.8 1.8} {-1e-3 -1e-3} 0 2e-9
} -returnCodes error -match glob -result {*unequal length}

test supply_power-empty {a window with no samples fails} -body {
    measure::supply_power {0 1e-9 2e-9} {1.8 1.8 1.8} {-1e-3 -1e-3 -1e-3} 5e-9 6e-9
} -returnCodes error -match glob -result {mean_between: fewer than two samples*}

test supply_power-garbled {a word among the currents fails} -body {
    measure::supply_power {0 1e-9 2e-9} {1.8 1.8 1.8} {-1e-3 nan -1e-3} 0 2e-9
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
