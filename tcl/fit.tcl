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
# and q_shape. With poles 4, a real output pole (1 + s tau_out) joins the
# denominator and the dict holds tau_out too. The fit is linear in the
# coefficients of numerator and denominator (Levy), reweighted by the last
# denominator (Sanathanan and Koerner) for a few rounds. The slowest real
# pole is taken as the pole-zero pole. Of the others, a complex pair or the
# two slower real poles form the low pass, and a fourth pole is the output
# pole. Any split gives the same transfer, since the gain follows the choice.
proc fit::shaper {frequencies reals imags {from 0} {to Inf} {poles 3}} {
    measure::numbers shaper $frequencies 6
    measure::numbers shaper $reals 6
    measure::numbers shaper $imags 6
    measure::same_length shaper $frequencies $reals $imags
    if {$poles ni {3 4}} {
        error "shaper: poles must be 3 or 4, got '$poles'"
    }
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
    if {[llength $points] < 2 * $poles} {
        error "shaper: fewer than [expr {2 * $poles}] points between $from and $to Hz"
    }

    # Unknowns n0 n1 d1 .. dk of (n0 + n1 s) = H (1 + d1 s + ... + dk s^k),
    # split into real and imaginary rows, with s = jx.
    set denominator [lrepeat [expr {$poles + 1}] 0.0]
    lset denominator 0 1.0
    for {set round 0} {$round < 6} {incr round} {
        set rows {}
        set rights {}
        foreach point $points {
            lassign $point x a b
            set weight [expr {1.0 / [magnitude $denominator $x]}]
            set real_row [list $weight 0.0]
            set imag_row [list 0.0 [expr {$weight * $x}]]
            for {set k 1} {$k <= $poles} {incr k} {
                # H (j x)^k, with (j)^k cycling through j, -1, -j, 1
                set power [expr {pow($x, $k)}]
                switch [expr {$k % 4}] {
                    1 {set re [expr {-$b * $power}]; set im [expr {$a * $power}]}
                    2 {set re [expr {-$a * $power}]; set im [expr {-$b * $power}]}
                    3 {set re [expr {$b * $power}]; set im [expr {-$a * $power}]}
                    0 {set re [expr {$a * $power}]; set im [expr {$b * $power}]}
                }
                lappend real_row [expr {-$weight * $re}]
                lappend imag_row [expr {-$weight * $im}]
            }
            lappend rows $real_row $imag_row
            lappend rights [expr {$weight * $a}] [expr {$weight * $b}]
        }
        set solution [least_squares $rows $rights]
        lassign $solution n0 n1
        set denominator [concat 1.0 [lrange $solution 2 end]]
    }
    if {$n0 <= 0 || $n1 <= 0} {
        error "shaper: the fitted numerator is not a positive pole-zero"
    }

    # poles as time constants: real ones and complex pairs
    set reals_found {}
    set pairs {}
    foreach root [polynomial_roots $denominator] {
        lassign $root re im
        if {$re >= 0} {
            error "shaper: the fitted poles are not all stable"
        }
        if {abs($im) <= 1e-6 * hypot($re, $im)} {
            lappend reals_found [expr {-1.0 / $re}]
        } elseif {$im > 0} {
            lappend pairs [list $re $im]
        }
    }
    if {[llength $reals_found] == 0} {
        error "shaper: no real pole for the pole-zero network"
    }
    set reals_found [lsort -real -decreasing $reals_found]
    set tau_pole [lindex $reals_found 0]
    set rest [lrange $reals_found 1 end]
    set tau_out 0.0
    if {[llength $pairs] == 1} {
        lassign [lindex $pairs 0] re im
        set modulus [expr {hypot($re, $im)}]
        set tau_shape [expr {1.0 / $modulus}]
        set q_shape [expr {$modulus / (-2.0 * $re)}]
        if {[llength $rest] == 1} {
            set tau_out [lindex $rest 0]
        }
    } else {
        lassign $rest first second tau_out
        if {$tau_out eq ""} {
            set tau_out 0.0
        }
        set tau_shape [expr {sqrt($first * $second)}]
        set q_shape [expr {$tau_shape / ($first + $second)}]
    }
    set tau_zero [expr {$n1 / $n0}]
    set result [dict create gain [expr {$n0 * $tau_zero / $tau_pole}] \
        tau_zero [expr {$tau_zero * $unit}] tau_pole [expr {$tau_pole * $unit}] \
        tau_shape [expr {$tau_shape * $unit}] q_shape $q_shape]
    if {$poles == 4} {
        dict set result tau_out [expr {$tau_out * $unit}]
    }
    return $result
}

# |1 + d1 s + d2 s^2 + ...| at s = jx
proc fit::magnitude {coefficients x} {
    set re 0.0
    set im 0.0
    set power 1.0
    set k 0
    foreach coefficient $coefficients {
        switch [expr {$k % 4}] {
            0 {set re [expr {$re + $coefficient * $power}]}
            1 {set im [expr {$im + $coefficient * $power}]}
            2 {set re [expr {$re - $coefficient * $power}]}
            3 {set im [expr {$im - $coefficient * $power}]}
        }
        set power [expr {$power * $x}]
        incr k
    }
    return [expr {hypot($re, $im)}]
}

# Roots of c0 + c1 s + ... + cn s^n as {re im} pairs, by the Durand-Kerner
# iteration on the monic polynomial.
proc fit::polynomial_roots {coefficients} {
    set degree [expr {[llength $coefficients] - 1}]
    set lead [lindex $coefficients end]
    if {$degree < 1 || $lead == 0} {
        error "polynomial_roots: the leading coefficient is zero"
    }
    set monic {}
    foreach coefficient $coefficients {
        lappend monic [expr {double($coefficient) / $lead}]
    }
    # start on a circle of the roots' size, off the real axis
    set radius [expr {1.0 + [tcl::mathfunc::max {*}[lmap c [lrange $monic 0 end-1] {expr {abs($c)}}]]}]
    set roots {}
    for {set k 0} {$k < $degree} {incr k} {
        set angle [expr {2 * acos(-1) * $k / $degree + 0.4}]
        lappend roots [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]]
    }
    for {set step 0} {$step < 500} {incr step} {
        set moved 0.0
        set next {}
        for {set k 0} {$k < $degree} {incr k} {
            set z [lindex $roots $k]
            # value of the monic polynomial at z, by Horner
            set value {1.0 0.0}
            for {set j [expr {$degree - 1}]} {$j >= 0} {incr j -1} {
                set value [measure::complex_add [measure::complex_multiply $value $z] [list [lindex $monic $j] 0.0]]
            }
            set product {1.0 0.0}
            for {set j 0} {$j < $degree} {incr j} {
                if {$j == $k} continue
                set product [measure::complex_multiply $product [measure::complex_subtract $z [lindex $roots $j]]]
            }
            set change [measure::complex_divide $value $product]
            lappend next [measure::complex_subtract $z $change]
            set moved [expr {max($moved, hypot([lindex $change 0], [lindex $change 1]))}]
        }
        set roots $next
        if {$moved < 1e-13 * $radius} break
    }
    return $roots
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
