# Slow-path model fit tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl fit.tcl]

proc near {value expected fraction} {
    expr {abs($value - $expected) <= $fraction * abs($expected)}
}

# Preamplifier response to a charge at $delay: an undecayed step of $step
# through two rise poles, decaying with tau_decay.
proc preamp_pulse {step tau_decay tau1 tau2 delay baseline {stop 800e-9} {dt 0.25e-9}} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $stop} {set t [expr {$t + $dt}]} {
        lappend times $t
        set age [expr {$t - $delay}]
        if {$age <= 0} {
            lappend values $baseline
            continue
        }
        set sum 0.0
        foreach tau [list $tau1 $tau2] sign {1 -1} {
            set part [expr {$tau * $tau_decay * (exp(-$age / $tau_decay) - exp(-$age / $tau)) / ($tau_decay - $tau)}]
            set sum [expr {$sum + $sign * $part}]
        }
        lappend values [expr {$baseline + $step * $sum / ($tau1 - $tau2)}]
    }
    return [list $times $values]
}

# Transfer of the model's shaper at the given frequencies, as real and
# imaginary parts, with an optional output pole.
proc shaper_transfer {frequencies gain tau_zero tau_pole tau_shape q_shape {tau_out 0}} {
    set reals {}
    set imags {}
    foreach frequency $frequencies {
        set w [expr {2 * acos(-1) * $frequency}]
        set scale [expr {$gain * $tau_pole / $tau_zero}]
        set numerator [list $scale [expr {$scale * $w * $tau_zero}]]
        set pole [list 1.0 [expr {$w * $tau_pole}]]
        set pair [list [expr {1.0 - $w * $w * $tau_shape * $tau_shape}] [expr {$w * $tau_shape / $q_shape}]]
        set output [list 1.0 [expr {$w * $tau_out}]]
        set value [measure::complex_divide $numerator \
            [measure::complex_multiply [measure::complex_multiply $pole $pair] $output]]
        lappend reals [lindex $value 0]
        lappend imags [lindex $value 1]
    }
    return [list $reals $imags]
}

proc decades {from to per_decade} {
    set frequencies {}
    set count [expr {int(round(log10($to / $from) * $per_decade))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend frequencies [expr {$from * pow(10, $i / double($per_decade))}]
    }
    return $frequencies
}

puts "fit: preamplifier step"

test preamp-known {a known pulse gives back its step, decay and rise} -body {
    lassign [preamp_pulse 0.44 200e-9 15e-9 8e-9 200e-9 0.65] times values
    set result [fit::preamp $times $values 200e-9 10]
    list [near [dict get $result step_per_pe] 0.044 0.005] \
        [near [dict get $result tau_decay] 200e-9 0.005] \
        [near [dict get $result baseline] 0.65 1e-6] \
        [near [expr {[dict get $result tau_rise1] + [dict get $result tau_rise2]}] 23e-9 0.03] \
        [near [dict get $result tau_rise1] 15e-9 0.1] \
        [near [dict get $result tau_rise2] 8e-9 0.15]
} -result {1 1 1 1 1 1}

test preamp-low-gain {a slow decay seen over less than one time constant} -body {
    lassign [preamp_pulse 0.021 2.2e-6 10e-9 10.01e-9 200e-9 0.66 1400e-9 1e-9] times values
    set result [fit::preamp $times $values 200e-9 10]
    list [near [dict get $result step_per_pe] 0.0021 0.005] \
        [near [dict get $result tau_decay] 2.2e-6 0.01]
} -result {1 1}

test preamp-double-charge {twice the charge halves the step a pe} -body {
    lassign [preamp_pulse 0.44 200e-9 15e-9 8e-9 200e-9 0.65] times values
    near [dict get [fit::preamp $times $values 200e-9 20] step_per_pe] 0.022 0.005
} -result 1

test preamp-negative {a step of the wrong sign fails} -body {
    lassign [preamp_pulse -0.44 200e-9 15e-9 8e-9 200e-9 0.65] times values
    fit::preamp $times $values 200e-9 10
} -returnCodes error -match glob -result {*no positive step*}

test preamp-two-decays {a tail of two exponentials fails} -body {
    lassign [preamp_pulse 0.22 200e-9 15e-9 8e-9 200e-9 0.0] times fast
    lassign [preamp_pulse 0.22 100e-9 15e-9 8e-9 200e-9 0.0] times slow
    set values {}
    foreach a $fast b $slow {
        lappend values [expr {$a + $b}]
    }
    fit::preamp $times $values 200e-9 10
} -returnCodes error -match glob -result {*not one exponential*}

test preamp-garbled {a word among the samples fails} -body {
    lassign [preamp_pulse 0.44 200e-9 15e-9 8e-9 200e-9 0.65] times values
    lset values 100 nan
    fit::preamp $times $values 200e-9 10
} -returnCodes error -match glob -result {*not a number*}

test preamp-no-baseline {a pulse at the first sample fails} -body {
    lassign [preamp_pulse 0.44 200e-9 15e-9 8e-9 200e-9 0.65] times values
    fit::preamp $times $values 0 10
} -returnCodes error -match glob -result {*no baseline*}

test preamp-short {a record that ends in the rise fails} -body {
    lassign [preamp_pulse 0.44 200e-9 15e-9 8e-9 200e-9 0.65 240e-9] times values
    fit::preamp $times $values 200e-9 10
} -returnCodes error -match glob -result {*fewer than 10 samples*}

puts "fit: rise poles and compression"

test two-poles-known {unequal poles come back in both orders} -body {
    set mean 23e-9
    set variance [expr {15e-9 * 15e-9 + 8e-9 * 8e-9}]
    lassign [fit::two_poles $mean $variance] first second
    list [near $first 15e-9 1e-6] [near $second 8e-9 1e-6]
} -result {1 1}

test two-poles-equal {a variance below two equal poles gives two equal poles} -body {
    fit::two_poles 20e-9 100e-18
} -result {1e-8 1e-8}

test two-poles-single {a variance above one pole gives one pole} -body {
    fit::two_poles 20e-9 900e-18
} -result {2e-8 0.0}

test compression-known {a known compression comes back} -body {
    set linear 0.0021
    set curve -0.1
    set steps {}
    foreach charge {10 200} {
        set output [expr {$linear * $charge}]
        lappend steps [expr {$output * (1 + $curve * $output) / $charge}]
    }
    lassign [fit::compression 10 [lindex $steps 0] 200 [lindex $steps 1]] found_linear found_curve
    list [near $found_linear $linear 1e-9] [near $found_curve $curve 1e-9]
} -result {1 1}

test compression-same-charge {two equal charges fail} -body {
    fit::compression 10 0.002 10 0.002
} -returnCodes error -match glob -result {*two different*}

puts "fit: shaper transfer"

test shaper-known {a known transfer with complex poles comes back} -body {
    set frequencies [decades 1e4 1e8 20]
    lassign [shaper_transfer $frequencies 0.8 200e-9 45e-9 30e-9 0.6] reals imags
    set result [fit::shaper $frequencies $reals $imags 3e4 2e7]
    list [near [dict get $result gain] 0.8 0.001] \
        [near [dict get $result tau_zero] 200e-9 0.001] \
        [near [dict get $result tau_pole] 45e-9 0.001] \
        [near [dict get $result tau_shape] 30e-9 0.001] \
        [near [dict get $result q_shape] 0.6 0.001]
} -result {1 1 1 1 1}

test shaper-real-poles {a transfer with three real poles comes back} -body {
    set frequencies [decades 1e4 1e8 20]
    lassign [shaper_transfer $frequencies 0.87 2.2e-6 150e-9 50e-9 0.45] reals imags
    set result [fit::shaper $frequencies $reals $imags 3e4 2e7]
    list [near [dict get $result gain] 0.87 0.001] \
        [near [dict get $result tau_zero] 2.2e-6 0.001] \
        [near [dict get $result tau_pole] 150e-9 0.001] \
        [near [dict get $result tau_shape] 50e-9 0.001] \
        [near [dict get $result q_shape] 0.45 0.001]
} -result {1 1 1 1 1}

test shaper-inverted {an inverted transfer fails} -body {
    set frequencies [decades 1e4 1e8 20]
    lassign [shaper_transfer $frequencies -0.8 200e-9 45e-9 30e-9 0.6] reals imags
    fit::shaper $frequencies $reals $imags 3e4 2e7
} -returnCodes error -match glob -result {*not a positive pole-zero*}

test shaper-narrow {a band with too few points fails} -body {
    set frequencies [decades 1e4 1e8 20]
    lassign [shaper_transfer $frequencies 0.8 200e-9 45e-9 30e-9 0.6] reals imags
    fit::shaper $frequencies $reals $imags 1e6 1.2e6
} -returnCodes error -match glob -result {*fewer than 6 points*}

test shaper-garbled {a word among the points fails} -body {
    set frequencies [decades 1e4 1e8 20]
    lassign [shaper_transfer $frequencies 0.8 200e-9 45e-9 30e-9 0.6] reals imags
    lset imags 3 volts
    fit::shaper $frequencies $reals $imags 3e4 2e7
} -returnCodes error -match glob -result {*not a number*}

test shaper-unequal {columns of unequal length fail} -body {
    set frequencies [decades 1e4 1e8 20]
    lassign [shaper_transfer $frequencies 0.8 200e-9 45e-9 30e-9 0.6] reals imags
    fit::shaper $frequencies [lrange $reals 1 end] $imags 3e4 2e7
} -returnCodes error -match glob -result {*unequal length*}

test shaper-output-pole {a fourth, real output pole comes back with the rest} -body {
    set frequencies [decades 1e4 1e8 20]
    lassign [shaper_transfer $frequencies 0.5 200e-9 85e-9 15e-9 0.9 12e-9] reals imags
    set result [fit::shaper $frequencies $reals $imags 3e4 2e7 4]
    list [near [dict get $result gain] 0.5 0.002] \
        [near [dict get $result tau_zero] 200e-9 0.002] \
        [near [dict get $result tau_pole] 85e-9 0.002] \
        [near [dict get $result tau_shape] 15e-9 0.005] \
        [near [dict get $result q_shape] 0.9 0.005] \
        [near [dict get $result tau_out] 12e-9 0.005]
} -result {1 1 1 1 1 1}

test shaper-output-slow {an output pole slower than the pair is still the output pole} -body {
    set frequencies [decades 1e4 1e8 20]
    lassign [shaper_transfer $frequencies 0.5 200e-9 85e-9 10e-9 0.9 30e-9] reals imags
    set result [fit::shaper $frequencies $reals $imags 3e4 2e7 4]
    list [near [dict get $result tau_pole] 85e-9 0.002] \
        [near [dict get $result tau_shape] 10e-9 0.005] \
        [near [dict get $result tau_out] 30e-9 0.005]
} -result {1 1 1}

test shaper-four-real {with four real poles the two middle ones form the low pass} -body {
    set frequencies [decades 1e4 1e8 20]
    # a low pass of 40 and 25 ns real poles has tau 31.6 ns and Q 0.487
    set tau [expr {sqrt(40e-9 * 25e-9)}]
    set q [expr {$tau / 65e-9}]
    lassign [shaper_transfer $frequencies 0.7 200e-9 120e-9 $tau $q 8e-9] reals imags
    set result [fit::shaper $frequencies $reals $imags 3e4 2e7 4]
    list [near [dict get $result tau_pole] 120e-9 0.002] \
        [near [dict get $result tau_shape] $tau 0.005] \
        [near [dict get $result q_shape] $q 0.005] \
        [near [dict get $result tau_out] 8e-9 0.01]
} -result {1 1 1 1}

test shaper-poles {a pole count other than 3 or 4 fails} -body {
    set frequencies [decades 1e4 1e8 20]
    lassign [shaper_transfer $frequencies 0.8 200e-9 45e-9 30e-9 0.6] reals imags
    fit::shaper $frequencies $reals $imags 3e4 2e7 5
} -returnCodes error -match glob -result {*poles must be 3 or 4*}

puts "fit: polynomial roots"

test roots-real {three real roots come back} -body {
    # (1 + s)(1 + s/2)(1 + s/3) = 1 + 11/6 s + s^2 + 1/6 s^3
    set roots [lsort -real -index 0 [fit::polynomial_roots [list 1.0 [expr {11.0 / 6}] 1.0 [expr {1.0 / 6}]]]]
    lmap root $roots {expr {round(1e6 * [lindex $root 0]) / 1e6}}
} -result {-3.0 -2.0 -1.0}

test roots-complex {a complex pair comes back with its sign} -body {
    # s^2 + 2 s + 5 has roots -1 +- 2j
    set roots [lsort -real -index 1 [fit::polynomial_roots {5.0 2.0 1.0}]]
    lmap root $roots {list [expr {round(1e6 * [lindex $root 0]) / 1e6}] [expr {round(1e6 * [lindex $root 1]) / 1e6}]}
} -result {{-1.0 -2.0} {-1.0 2.0}}

test roots-degenerate {a zero leading coefficient fails} -body {
    fit::polynomial_roots {1.0 2.0 0.0}
} -returnCodes error -match glob -result {*leading coefficient*}

cleanupTests
