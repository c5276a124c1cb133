# Slow-path model parameters

package provide fit 1.0
source [file join [file dirname [info script]] measure.tcl]

namespace eval fit {
    namespace export *
}

# preamplifier step

# Fit the preamplifier's response to a charge released at $pulse_time: the
# step a photoelectron, the Rf decay and two rise time constants. The decay
# comes from the tail's log slope, from three peak times after the pulse to
# the end of the record. Adding back what the decay took gives the
# undecayed step w(t) = v + (1/tau) int v dt, whose plateau is the step and
# whose first two moments give the rise, as two real poles with the same
# mean and spread.
proc fit::preamp {times values pulse_time charge_pe} {
    measure::numbers preamp $times 20
    measure::numbers preamp $values 20
    measure::numbers preamp [list $pulse_time $charge_pe]
    measure::same_length preamp $times $values
    if {$charge_pe <= 0} {
        error "preamp: charge must be positive, got $charge_pe"
    }
    if {$pulse_time <= [lindex $times 0]} {
        error "preamp: no baseline before the pulse at $pulse_time"
    }

    # baseline before the pulse
    set baseline [measure::mean_between $times $values [expr {0.5 * ($pulse_time + [lindex $times 0])}] $pulse_time]

    # peak and tail window
    lassign [measure::peak $times $values $baseline $pulse_time] peak peak_time
    if {$peak <= 0} {
        error "preamp: no positive step after the pulse"
    }
    set tail_start [expr {$pulse_time + 3.0 * ($peak_time - $pulse_time)}]
    set tail_times {}
    set tail_logs {}
    foreach time $times value $values {
        if {$time < $tail_start} continue
        set signal [expr {$value - $baseline}]
        if {$signal <= 0.01 * $peak} {
            error "preamp: the tail falls to the baseline at [format %.3g $time] s"
        }
        lappend tail_times $time
        lappend tail_logs [expr {log($signal)}]
    }
    if {[llength $tail_times] < 10} {
        error "preamp: fewer than 10 samples in the tail after [format %.3g $tail_start] s"
    }

    # decay from the tail's log slope
    lassign [measure::line_fit $tail_times $tail_logs] slope
    if {$slope >= 0} {
        error "preamp: the tail does not decay"
    }
    set tau_decay [expr {-1.0 / $slope}]

    # undecayed step
    set area 0.0
    set undecayed {}
    set previous_time {}
    foreach time $times value $values {
        if {$time < $pulse_time} continue
        set signal [expr {$value - $baseline}]
        if {$previous_time ne ""} {
            set area [expr {$area + 0.5 * ($signal + $previous_signal) * ($time - $previous_time)}]
        }
        lappend undecayed $time [expr {$signal + $area / $tau_decay}]
        set previous_time $time
        set previous_signal $signal
    }

    # plateau of the undecayed step over the tail
    set plateau_times {}
    set plateau_values {}
    foreach {time value} $undecayed {
        if {$time >= $tail_start} {
            lappend plateau_times $time
            lappend plateau_values $value
        }
    }
    set step [measure::mean_between $plateau_times $plateau_values $tail_start [lindex $plateau_times end]]
    foreach value $plateau_values {
        if {abs($value - $step) > 0.02 * $step} {
            error "preamp: the decay is not one exponential (plateau moves by more than 2 %)"
        }
    }

    # rise moments, up to the tail
    set first 0.0
    set second 0.0
    set previous_time {}
    foreach {time value} $undecayed {
        if {$time > $tail_start} break
        set rest [expr {1.0 - $value / $step}]
        set age [expr {$time - $pulse_time}]
        if {$previous_time ne ""} {
            set span [expr {$time - $previous_time}]
            set first [expr {$first + 0.5 * ($rest + $previous_rest) * $span}]
            set second [expr {$second + ($age * $rest + $previous_age * $previous_rest) * $span}]
        }
        set previous_time $time
        set previous_rest $rest
        set previous_age $age
    }
    if {$first <= 0} {
        error "preamp: the step has no rise"
    }
    lassign [two_poles $first [expr {$second - $first * $first}]] tau_rise1 tau_rise2

    return [dict create baseline $baseline step_per_pe [expr {$step / $charge_pe}] \
        tau_decay $tau_decay tau_rise1 $tau_rise1 tau_rise2 $tau_rise2]
}

# Two real time constants with the given sum (mean delay) and sum of
# squares (variance). A variance below that of two equal poles gives two
# equal poles, and one above that of a single pole gives a single pole.
proc fit::two_poles {mean variance} {
    measure::numbers two_poles [list $mean $variance] 2
    if {$mean <= 0} {
        error "two_poles: the mean must be positive"
    }
    set spread [expr {2.0 * $variance - $mean * $mean}]
    if {$spread <= 0} {
        return [list [expr {0.5 * $mean}] [expr {0.5 * $mean}]]
    }
    if {$spread >= $mean * $mean} {
        return [list [expr {double($mean)}] 0.0]
    }
    set root [expr {sqrt($spread)}]
    return [list [expr {0.5 * ($mean + $root)}] [expr {0.5 * ($mean - $root)}]]
}

# Step a photoelectron at two charges: the linear step a, and the
# compression c of v = v_lin (1 + c v_lin), in 1/V.
proc fit::compression {charge1 step1 charge2 step2} {
    measure::numbers compression [list $charge1 $step1 $charge2 $step2] 4
    if {$charge1 <= 0 || $charge2 <= 0 || $charge1 == $charge2} {
        error "compression: needs two different positive charges"
    }
    set slope [expr {($step2 - $step1) / double($charge2 - $charge1)}]
    set linear [expr {$step1 - $slope * $charge1}]
    if {$linear <= 0} {
        error "compression: no positive linear step"
    }
    return [list $linear [expr {$slope / ($linear * $linear)}]]
}

# shaper transfer

# Fit H(s) = G (tp/tz) (1 + s tz) / ((1 + s tp) (1 + s t0/Q + s^2 t0^2)) to a
# measured transfer, as a dict of gain (G, high-frequency gain of the
# pole-zero stage times the low-pass gain), tau_zero, tau_pole, tau_shape
# and q_shape. The fit is linear in the coefficients of numerator and
# denominator (Levy), reweighted by the last denominator (Sanathanan and
# Koerner) for a few rounds. Of three real poles, the slowest is taken as
# the pole-zero pole. Any split gives the same transfer, since the gain
# follows the choice.
proc fit::shaper {frequencies reals imags {from 0} {to Inf}} {
    measure::numbers shaper $frequencies 6
    measure::numbers shaper $reals 6
    measure::numbers shaper $imags 6
    measure::same_length shaper $frequencies $reals $imags
    set unit 100e-9

    # points in the band, as {x a b}
    set points {}
    foreach frequency $frequencies a $reals b $imags {
        if {$frequency < $from || $frequency > $to} continue
        if {$frequency <= 0} {
            error "shaper: frequencies must be positive"
        }
        lappend points [list [expr {2 * acos(-1) * $frequency * $unit}] $a $b]
    }
    if {[llength $points] < 6} {
        error "shaper: fewer than 6 points between $from and $to Hz"
    }

    set denominator {1.0 0.0 0.0 0.0}
    for {set round 0} {$round < 6} {incr round} {
        set rows {}
        set rights {}
        foreach point $points {
            lassign $point x a b
            set weight [expr {1.0 / [magnitude $denominator $x]}]
            lappend rows [list $weight 0.0 [expr {$weight * $b * $x}] \
                [expr {$weight * $a * $x * $x}] [expr {-$weight * $b * $x * $x * $x}]]
            lappend rights [expr {$weight * $a}]
            lappend rows [list 0.0 [expr {$weight * $x}] [expr {-$weight * $a * $x}] \
                [expr {$weight * $b * $x * $x}] [expr {$weight * $a * $x * $x * $x}]]
            lappend rights [expr {$weight * $b}]
        }
        lassign [least_squares $rows $rights] n0 n1 d1 d2 d3
        set denominator [list 1.0 $d1 $d2 $d3]
    }
    if {$n0 <= 0 || $n1 <= 0} {
        error "shaper: the fitted numerator is not a positive pole-zero"
    }
    if {$d1 <= 0 || $d2 <= 0 || $d3 <= 0} {
        error "shaper: the fitted poles are not all stable"
    }

    # split the denominator into the pole-zero pole and the shaper's pair
    set real_root [cubic_real_root $d1 $d2 $d3]
    set c1 [expr {$d2 + $d3 * $real_root}]
    set c0 [expr {$d1 + $real_root * $c1}]
    if {$c0 <= 0 || $c1 <= 0} {
        error "shaper: the fitted poles are not all stable"
    }
    set discriminant [expr {$c1 * $c1 - 4.0 * $d3 * $c0}]
    set tau_real [expr {-1.0 / $real_root}]
    if {$discriminant < 0} {
        set tau_pole $tau_real
        set tau_shape [expr {sqrt($d3 / $c0)}]
        set q_shape [expr {sqrt($d3 * $c0) / $c1}]
    } else {
        set root [expr {sqrt($discriminant)}]
        set others [list [expr {2.0 * $d3 / ($c1 + $root)}] [expr {2.0 * $d3 / ($c1 - $root)}]]
        lassign [lsort -real [concat $tau_real $others]] first second tau_pole
        set tau_shape [expr {sqrt($first * $second)}]
        set q_shape [expr {$tau_shape / ($first + $second)}]
    }
    set tau_zero [expr {$n1 / $n0}]
    return [dict create gain [expr {$n0 * $tau_zero / $tau_pole}] \
        tau_zero [expr {$tau_zero * $unit}] tau_pole [expr {$tau_pole * $unit}] \
        tau_shape [expr {$tau_shape * $unit}] q_shape $q_shape]
}

# |1 + d1 s + d2 s^2 + d3 s^3| at s = jx
proc fit::magnitude {coefficients x} {
    lassign $coefficients d0 d1 d2 d3
    set re [expr {$d0 - $d2 * $x * $x}]
    set im [expr {$d1 * $x - $d3 * $x * $x * $x}]
    return [expr {hypot($re, $im)}]
}

# The negative real root of 1 + d1 s + d2 s^2 + d3 s^3 with positive
# coefficients, by bisection.
proc fit::cubic_real_root {d1 d2 d3} {
    set low -1.0
    while {1 + $d1 * $low + $d2 * $low * $low + $d3 * $low * $low * $low > 0} {
        set low [expr {2.0 * $low}]
        if {$low < -1e12} {
            error "shaper: no real pole"
        }
    }
    set high 0.0
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {1 + $d1 * $middle + $d2 * $middle * $middle + $d3 * $middle * $middle * $middle > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Least-squares solution of rows x = rights, through the normal equations.
proc fit::least_squares {rows rights} {
    set size [llength [lindex $rows 0]]
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j <= $size} {incr j} {
            set sum 0.0
            foreach row $rows right $rights {
                set other [expr {$j == $size ? $right : [lindex $row $j]}]
                set sum [expr {$sum + [lindex $row $i] * $other}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }
    return [solve $matrix]
}

# Gaussian elimination with partial pivoting on an augmented matrix.
proc fit::solve {matrix} {
    set size [llength $matrix]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "solve: singular system"
        }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set lead [lindex $matrix $column $column]
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} continue
            set factor [expr {[lindex $matrix $row $column] / $lead}]
            if {$factor == 0} continue
            for {set j $column} {$j <= $size} {incr j} {
                lset matrix $row $j [expr {[lindex $matrix $row $j] - $factor * [lindex $matrix $column $j]}]
            }
        }
    }
    set answer {}
    for {set row 0} {$row < $size} {incr row} {
        lappend answer [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $answer
}
