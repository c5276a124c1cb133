# Channel measurements

package provide measure 1.0

namespace eval measure {
    namespace export *
}

# check that a list holds only finite numbers
proc measure::numbers {name values {least 1}} {
    if {[llength $values] < $least} {
        error "$name: needs at least $least values, got [llength $values]"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "$name: not a number: '$value'"
        }
    }
    return $values
}

proc measure::same_length {name args} {
    set length [llength [lindex $args 0]]
    foreach list $args {
        if {[llength $list] != $length} {
            error "$name: lists of unequal length"
        }
    }
}

# Read an ngspice wrdata file into columns. Every line must hold the same
# number of numbers, or the read fails.
proc measure::read_table {path {columns 0}} {
    if {![file readable $path]} {
        error "read_table: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {$columns == 0} {
            set columns [llength $fields]
        }
        if {[llength $fields] != $columns} {
            error "read_table: $path line $number has [llength $fields] fields, expected $columns"
        }
        numbers "read_table: $path line $number" $fields
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "read_table: $path holds no data"
    }
    set table {}
    for {set column 0} {$column < $columns} {incr column} {
        set values {}
        foreach row $rows {
            lappend values [lindex $row $column]
        }
        lappend table $values
    }
    return $table
}

# peak and baseline

# Largest excursion above the baseline, and its time, over the samples
# with times in [from, to].
proc measure::peak {times values {baseline 0.0} {from -Inf} {to Inf}} {
    numbers peak $times 2
    numbers peak $values 2
    numbers peak [list $baseline]
    same_length peak $times $values
    set best -Inf
    set best_time {}
    foreach time $times value $values {
        if {$time >= $from && $time <= $to && $value > $best} {
            set best $value
            set best_time $time
        }
    }
    if {$best_time eq ""} {
        error "peak: no sample between $from and $to"
    }
    return [list [expr {$best - $baseline}] $best_time]
}

# Time average over [from, to] of the samples inside it, by the
# trapezoidal rule, so that uneven time steps weigh right.
proc measure::mean_between {times values from to} {
    numbers mean_between $times 1
    numbers mean_between $values 1
    same_length mean_between $times $values
    set area 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            if {$count > 0} {
                set area [expr {$area + 0.5 * ($value + $last_value) * ($time - $last_time)}]
            } else {
                set first_time $time
            }
            set last_time $time
            set last_value $value
            incr count
        }
    }
    if {$count < 2 || $last_time == $first_time} {
        error "mean_between: fewer than two samples between $from and $to"
    }
    return [expr {$area / ($last_time - $first_time)}]
}

# Peaking time: the largest excursion above the baseline after the charge
# at $pulse_time, and its delay from the charge, refined by a parabola
# through the highest sample and its two neighbours. A maximum on the first
# or last sample after the charge is no peak, and fails.
proc measure::peaking_time {times values baseline pulse_time} {
    numbers peaking_time $times 3
    numbers peaking_time $values 3
    numbers peaking_time [list $baseline $pulse_time]
    same_length peaking_time $times $values
    set best {}
    set index 0
    foreach time $times value $values {
        if {$time > $pulse_time && ($best eq "" || $value > [lindex $values $best])} {
            set best $index
        }
        incr index
    }
    if {$best eq ""} {
        error "peaking_time: no sample after the charge at $pulse_time"
    }
    if {[lindex $values $best] <= $baseline} {
        error "peaking_time: no pulse above the baseline"
    }
    if {$best == [llength $times] - 1 || [lindex $times [expr {$best - 1}]] <= $pulse_time} {
        error "peaking_time: the largest value lies at the edge of the record"
    }
    lassign [lrange $times [expr {$best - 1}] [expr {$best + 1}]] t0 t1 t2
    lassign [lrange $values [expr {$best - 1}] [expr {$best + 1}]] v0 v1 v2
    set height [expr {$v1 - $baseline}]

    # vertex of the parabola through the three samples
    set slope_left [expr {($v1 - $v0) / ($t1 - $t0)}]
    set slope_right [expr {($v2 - $v1) / ($t2 - $t1)}]
    set curvature [expr {($slope_right - $slope_left) / ($t2 - $t0)}]
    set time $t1
    if {$curvature < 0} {
        set vertex [expr {0.5 * ($t0 + $t1) - $slope_left / (2.0 * $curvature)}]
        if {$vertex > $t0 && $vertex < $t2} {
            set time $vertex
            set height [expr {$v1 + $slope_left * ($time - $t1) + $curvature * ($time - $t0) * ($time - $t1) - $baseline}]
        }
    }
    return [list $height [expr {$time - $pulse_time}]]
}

# Conversion gain: peak over charge, in the peak's unit a photoelectron.
proc measure::gain {peak charge_pe} {
    numbers gain [list $peak $charge_pe]
    if {$charge_pe <= 0} {
        error "gain: charge must be positive, got $charge_pe"
    }
    return [expr {double($peak) / $charge_pe}]
}

# Largest departure from the baseline over [from, to], with its sign, and
# its time.
proc measure::excursion {times values baseline from to} {
    numbers excursion $times 2
    numbers excursion $values 2
    numbers excursion [list $baseline $from $to]
    same_length excursion $times $values
    set best 0.0
    set best_time {}
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        set departure [expr {$value - $baseline}]
        if {$best_time eq "" || abs($departure) > abs($best)} {
            set best $departure
            set best_time $time
        }
    }
    if {$best_time eq ""} {
        error "excursion: no sample between $from and $to"
    }
    return [list $best $best_time]
}

# Integral over [from, to] of the samples inside it, by the trapezoidal
# rule (a current into a charge).
proc measure::integral {times values from to} {
    numbers integral $times 2
    numbers integral $values 2
    numbers integral [list $from $to]
    same_length integral $times $values
    set area 0.0
    set count 0
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        if {$count > 0} {
            set area [expr {$area + 0.5 * ($value + $last_value) * ($time - $last_time)}]
        }
        set last_time $time
        set last_value $value
        incr count
    }
    if {$count < 2} {
        error "integral: fewer than two samples between $from and $to"
    }
    return $area
}

# crossings and time walk

# Every time at which the waveform crosses $level in the given direction,
# interpolated between samples.
proc measure::crossings {times values level {direction rise}} {
    numbers crossings $times 2
    numbers crossings $values 2
    numbers crossings [list $level]
    same_length crossings $times $values
    if {$direction ni {rise fall}} {
        error "crossings: direction must be rise or fall, got '$direction'"
    }
    set found {}
    set previous_time {}
    foreach time $times value $values {
        if {$previous_time ne ""} {
            if {$direction eq "rise"} {
                set crossed [expr {$previous_value < $level && $value >= $level}]
            } else {
                set crossed [expr {$previous_value > $level && $value <= $level}]
            }
            if {$crossed} {
                set fraction [expr {($level - $previous_value) / double($value - $previous_value)}]
                lappend found [expr {$previous_time + $fraction * ($time - $previous_time)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# First crossing later than $after.
proc measure::crossing {times values level {direction rise} {after -Inf}} {
    foreach time [crossings $times $values $level $direction] {
        if {$time > $after} {
            return $time
        }
    }
    error "crossing: no $direction through $level"
}

# Number of rising crossings of $level inside [from, to].
proc measure::edges_between {times values level from to} {
    numbers edges_between [list $from $to]
    set count 0
    foreach time [crossings $times $values $level rise] {
        if {$time >= $from && $time <= $to} {
            incr count
        }
    }
    return $count
}

# Slope in units a second of the waveform where it first crosses $level in
# the given direction after $after, from the two samples on either side.
proc measure::slope_at_crossing {times values level {direction rise} {after -Inf}} {
    set time [crossing $times $values $level $direction $after]
    set index [lsearch -sorted -real -bisect $times $time]
    set next [expr {$index + 1}]
    if {$index < 0 || $next >= [llength $times]} {
        error "slope_at_crossing: crossing at the end of the record"
    }
    set span [expr {[lindex $times $next] - [lindex $times $index]}]
    if {$span <= 0} {
        error "slope_at_crossing: times must rise"
    }
    return [expr {([lindex $values $next] - [lindex $values $index]) / $span}]
}

# Time walk: spread of the trigger delays of the given pulses.
proc measure::walk {delays} {
    numbers walk $delays 2
    set sorted [lsort -real $delays]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# linearity

# Least-squares line through the points: {slope intercept}.
proc measure::line_fit {xs ys} {
    numbers line_fit $xs 2
    numbers line_fit $ys 2
    same_length line_fit $xs $ys
    set count [llength $xs]
    set sum_x 0.0; set sum_y 0.0; set sum_xx 0.0; set sum_xy 0.0
    foreach x $xs y $ys {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $y}]
    }
    set denominator [expr {$count * $sum_xx - $sum_x * $sum_x}]
    if {$denominator == 0} {
        error "line_fit: all x are equal"
    }
    set slope [expr {($count * $sum_xy - $sum_x * $sum_y) / $denominator}]
    set intercept [expr {($sum_y - $slope * $sum_x) / $count}]
    return [list $slope $intercept]
}

# Integral nonlinearity: largest distance from the best-fit line, in
# percent of the fitted full-scale output.
proc measure::inl_percent {xs ys} {
    lassign [line_fit $xs $ys] slope intercept
    set sorted [lsort -real $xs]
    set span [expr {abs($slope * ([lindex $sorted end] - [lindex $sorted 0]))}]
    if {$span == 0} {
        error "inl_percent: output has no span"
    }
    set worst 0.0
    foreach x $xs y $ys {
        set error [expr {abs($y - ($slope * $x + $intercept))}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return [expr {100.0 * $worst / $span}]
}

# Differential nonlinearity of a code sweep, values in code order: the
# largest deviation of a step from the mean step, in LSB. A step against
# the direction of the sweep is reported as it is, so it shows up as a DNL
# of more than 1 LSB.
proc measure::dnl_lsb {values} {
    numbers dnl_lsb $values 3
    set lsb [expr {([lindex $values end] - [lindex $values 0]) / double([llength $values] - 1)}]
    if {$lsb == 0} {
        error "dnl_lsb: no span"
    }
    set worst 0.0
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        set dnl [expr {abs(($value - $previous) / $lsb - 1.0)}]
        if {$dnl > $worst} {
            set worst $dnl
        }
        set previous $value
    }
    return $worst
}

# Largest absolute step between neighbouring codes, and whether every step
# goes the same way as the first.
proc measure::largest_step {values} {
    numbers largest_step $values 2
    set largest 0.0
    set monotonic 1
    set direction [expr {[lindex $values end] >= [lindex $values 0] ? 1 : -1}]
    set previous [lindex $values 0]
    foreach value [lrange $values 1 end] {
        set step [expr {$value - $previous}]
        if {$step * $direction <= 0} {
            set monotonic 0
        }
        if {abs($step) > $largest} {
            set largest [expr {abs($step)}]
        }
        set previous $value
    }
    return [list $largest $monotonic]
}

# stability

# Loop gain by double injection at a break between the driving side X and
# the driven side Y. A voltage run gives v(X) and v(Y), a current run
# (current injected into X) gives the current through the break from X to
# Y. Tv = -v(X)/v(Y), Ti = (1 - i)/i and T = (Tv Ti - 1)/(Tv + Ti + 2)
# (Middlebrook). Each argument is a list of complex values as {re im}
# pairs; the result is {magnitudes_db phases_deg}.
proc measure::loop_gain {vx vy current} {
    same_length loop_gain $vx $vy $current
    if {[llength $vx] < 2} {
        error "loop_gain: needs at least 2 points"
    }
    set magnitudes {}
    set phases {}
    foreach x $vx y $vy i $current {
        foreach pair [list $x $y $i] {
            if {[llength $pair] != 2} {
                error "loop_gain: '$pair' is not a complex pair"
            }
            numbers loop_gain $pair 2
        }
        set tv [complex_negate [complex_divide $x $y]]
        if {[lindex $i 0] == 0 && [lindex $i 1] == 0} {
            # no current into Y: Ti is infinite and T is Tv
            set t $tv
        } else {
            set ti [complex_divide [complex_subtract {1 0} $i] $i]
            set t [complex_divide \
                [complex_subtract [complex_multiply $tv $ti] {1 0}] \
                [complex_add [complex_add $tv $ti] {2 0}]]
        }
        lassign $t re im
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            error "loop_gain: zero loop gain"
        }
        lappend magnitudes [expr {20 * log10($magnitude)}]
        lappend phases [expr {atan2($im, $re) * 180 / acos(-1)}]
    }
    return [list $magnitudes $phases]
}

# Read a wrdata file of complex vectors into the frequencies and one list of
# {re im} pairs a vector.
proc measure::complex_columns {path count} {
    set table [read_table $path [expr {3 * $count}]]
    set columns [list [lindex $table 0]]
    for {set vector 0} {$vector < $count} {incr vector} {
        set pairs {}
        foreach re [lindex $table [expr {3 * $vector + 1}]] im [lindex $table [expr {3 * $vector + 2}]] {
            lappend pairs [list $re $im]
        }
        lappend columns $pairs
    }
    return $columns
}

# Phase margin of a loop broken at one place, from the voltage run (v(X) and
# v(Y)) in STEM_v.txt and the current run (the current through the break) in
# STEM_i.txt.
proc measure::margin_from_files {stem} {
    lassign [complex_columns ${stem}_v.txt 2] frequencies vx vy
    lassign [complex_columns ${stem}_i.txt 1] frequencies_i current
    if {$frequencies ne $frequencies_i} {
        error "margin_from_files: the two runs of $stem have different frequencies"
    }
    lassign [loop_gain $vx $vy $current] magnitudes phases
    return [phase_margin $frequencies $magnitudes $phases]
}

proc measure::complex_add {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc measure::complex_subtract {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc measure::complex_negate {a} {
    list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]
}

proc measure::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc measure::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        error "loop_gain: division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]
}

# Phase margin from a loop-gain sweep: magnitude in dB and phase in
# degrees against frequency. The loop gain is taken with the sign that makes
# negative feedback 0 degrees at low frequency, so a loop that starts far
# from 0 degrees is refused rather than read as the other convention. The
# phase is unwrapped from the first point, and the margin is taken at the
# first 0 dB crossing going down.
proc measure::phase_margin {frequencies magnitudes_db phases_deg} {
    numbers phase_margin $frequencies 2
    numbers phase_margin $magnitudes_db 2
    numbers phase_margin $phases_deg 2
    same_length phase_margin $frequencies $magnitudes_db $phases_deg
    if {[lindex $magnitudes_db 0] <= 0} {
        error "phase_margin: loop gain starts below 0 dB"
    }
    set start [lindex $phases_deg 0]
    set start [expr {$start - 360.0 * round($start / 360.0)}]
    if {abs($start) > 45} {
        error "phase_margin: loop gain starts at $start degrees, not in negative feedback"
    }
    set unwrapped [list $start]
    set previous $start
    foreach phase [lrange $phases_deg 1 end] {
        set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
        lappend unwrapped $phase
        set previous $phase
    }
    set index 0
    foreach magnitude [lrange $magnitudes_db 1 end] {
        incr index
        set last [lindex $magnitudes_db [expr {$index - 1}]]
        if {$last > 0 && $magnitude <= 0} {
            set fraction [expr {$last / double($last - $magnitude)}]
            set phase_a [lindex $unwrapped [expr {$index - 1}]]
            set phase_b [lindex $unwrapped $index]
            return [expr {180.0 + $phase_a + $fraction * ($phase_b - $phase_a)}]
        }
    }
    error "phase_margin: loop gain never falls through 0 dB"
}

# noise

# Equivalent noise charge from the output noise density (V/rtHz) of the
# continuous chain and the output peak of one photoelectron (V): the rms
# of the shaped noise over the signal a photoelectron. The shaper's
# weighting is already in the output density. This is an estimate, since
# ngspice has no noise in transient.
proc measure::enc_pe {frequencies densities peak_per_pe} {
    numbers enc_pe $frequencies 2
    numbers enc_pe $densities 2
    numbers enc_pe [list $peak_per_pe]
    same_length enc_pe $frequencies $densities
    if {$peak_per_pe <= 0} {
        error "enc_pe: the peak a photoelectron must be positive"
    }
    set power 0.0
    set previous_f {}
    foreach f $frequencies density $densities {
        if {$density < 0} {
            error "enc_pe: negative noise density $density"
        }
        if {$previous_f ne ""} {
            if {$f <= $previous_f} {
                error "enc_pe: frequencies must rise"
            }
            set power [expr {$power + 0.5 * ($density * $density + $previous_d * $previous_d) * ($f - $previous_f)}]
        }
        set previous_f $f
        set previous_d $density
    }
    return [expr {sqrt($power) / $peak_per_pe}]
}

# picking the worst

# The value that lies closest to, or furthest beyond, its nearer limit.
# Give "" for a missing limit.
proc measure::worst {values minimum maximum} {
    numbers worst $values 1
    if {$minimum eq "" && $maximum eq ""} {
        error "worst: needs a limit"
    }
    set worst {}
    set least_margin Inf
    foreach value $values {
        set margin Inf
        if {$minimum ne ""} {
            set margin [expr {min($margin, $value - $minimum)}]
        }
        if {$maximum ne ""} {
            set margin [expr {min($margin, $maximum - $value)}]
        }
        if {$margin < $least_margin} {
            set least_margin $margin
            set worst $value
        }
    }
    return $worst
}

# The value furthest from $target, for a figure that is reported against
# no limit.
proc measure::furthest {values target} {
    numbers furthest $values 1
    numbers furthest [list $target]
    set furthest {}
    set distance -1
    foreach value $values {
        if {abs($value - $target) > $distance} {
            set distance [expr {abs($value - $target)}]
            set furthest $value
        }
    }
    return $furthest
}

# threshold bisection

# Bisect the charge at which a trial fires. $trial is a command prefix that
# is called with a charge in pe and returns fired, quiet or high (the
# output was already high before the pulse). A trial that is high means
# the threshold sits at or below the baseline, and 0 is returned. The
# answer lies within $tolerance of the threshold.
proc measure::bisect {trial low high tolerance} {
    numbers bisect [list $low $high $tolerance]
    if {$low >= $high || $tolerance <= 0} {
        error "bisect: needs low < high and a positive tolerance"
    }
    set answer [check_trial [{*}$trial $high]]
    if {$answer eq "high"} {
        return 0.0
    }
    if {$answer eq "quiet"} {
        error "bisect: no trigger even at $high pe"
    }
    # a trial that fires at the low end puts the threshold at or below it
    set answer [check_trial [{*}$trial $low]]
    if {$answer eq "high"} {
        return 0.0
    }
    if {$answer eq "fired"} {
        return $low
    }
    while {$high - $low > $tolerance} {
        set middle [expr {0.5 * ($low + $high)}]
        set answer [check_trial [{*}$trial $middle]]
        switch $answer {
            high  {return 0.0}
            fired {set high $middle}
            quiet {set low $middle}
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Thresholds of every fine code from the DAC's levels, placed through the
# codes whose thresholds were bisected. $anchors is a dict of code and
# threshold with the first and last codes among them. Between two anchors
# a code's threshold follows its level in a straight line.
proc measure::place {levels anchors} {
    numbers place $levels 2
    numbers place [dict values $anchors] 2
    set last [expr {[llength $levels] - 1}]
    set codes [lsort -integer [dict keys $anchors]]
    if {[lindex $codes 0] != 0 || [lindex $codes end] != $last} {
        error "place: the anchors must include codes 0 and $last"
    }
    set thresholds {}
    for {set code 0} {$code <= $last} {incr code} {
        if {[dict exists $anchors $code]} {
            lappend thresholds [dict get $anchors $code]
            continue
        }
        foreach low $codes high [lrange $codes 1 end] {
            if {$high ne "" && $low < $code && $code < $high} break
        }
        set span [expr {double([lindex $levels $high] - [lindex $levels $low])}]
        if {$span == 0} {
            error "place: codes $low and $high have the same level"
        }
        set share [expr {([lindex $levels $code] - [lindex $levels $low]) / $span}]
        set from [dict get $anchors $low]
        lappend thresholds [expr {$from + $share * ([dict get $anchors $high] - $from)}]
    }
    return $thresholds
}

# The largest distance from $target of a found code's threshold, and the
# share of searches that ended further than $limit from it, from the
# count of searches that found each code.
proc measure::search_error {thresholds counts target limit} {
    numbers search_error $thresholds 1
    numbers search_error $counts 1
    same_length search_error $thresholds $counts
    set largest -1
    set beyond 0
    set total 0
    foreach threshold $thresholds count $counts {
        if {$count < 0 || $count != int($count)} {
            error "search_error: not a count: '$count'"
        }
        if {$count == 0} continue
        set distance [expr {abs($threshold - $target)}]
        set largest [expr {max($largest, $distance)}]
        if {$distance > $limit} {
            incr beyond $count
        }
        incr total $count
    }
    if {$total == 0} {
        error "search_error: no search found a code"
    }
    return [list $largest [expr {double($beyond) / $total}]]
}

proc measure::check_trial {answer} {
    if {$answer ni {fired quiet high}} {
        error "bisect: a trial answered '$answer'"
    }
    return $answer
}

# extracted wiring

# Total capacitance in farads of the capacitors in one subcircuit of a SPICE
# netlist that touch any of the given nets, each counted once. A capacitor
# between two of those nets counts too, since it loads both. The netlist
# must hold the subcircuit and at least one such capacitor.
proc measure::net_capacitance {path subcircuit nets} {
    if {![file readable $path]} {
        error "net_capacitance: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set text [string map [list "\n+" " "] $text]
    set inside 0
    set found 0
    set total 0.0
    set count 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]
        if {$keyword eq ".subckt"} {
            set inside [string equal -nocase [lindex $fields 1] $subcircuit]
            if {$inside} {
                set found 1
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match -nocase c* $keyword]} continue
        if {[llength $fields] < 4} {
            error "net_capacitance: $path has a short capacitor line: $line"
        }
        lassign $fields - first second value
        if {[lsearch -exact $nets $first] < 0 && [lsearch -exact $nets $second] < 0} continue
        set total [expr {$total + [spice_number $value]}]
        incr count
    }
    if {!$found} {
        error "net_capacitance: no subcircuit $subcircuit in $path"
    }
    if {$count == 0} {
        error "net_capacitance: no capacitor on [join $nets {, }] in $subcircuit"
    }
    return $total
}

# A SPICE number with an optional scale suffix (f p n u m k meg g).
proc measure::spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text - mantissa suffix]} {
        error "spice_number: not a number: '$text'"
    }
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $scales [string tolower $suffix]]
    }
    return [expr {$mantissa * $scale}]
}

# power

# Mean power delivered by a supply source over [from, to]: the time average
# of -V I, with I the current into the source's positive terminal as
# ngspice gives it. The window must hold at least two samples.
proc measure::supply_power {times voltages currents from to} {
    numbers supply_power $times 2
    numbers supply_power $voltages 2
    numbers supply_power $currents 2
    same_length supply_power $times $voltages $currents
    if {$from >= $to} {
        error "supply_power: the window must start before it ends"
    }
    set powers {}
    foreach voltage $voltages current $currents {
        lappend powers [expr {-$voltage * $current}]
    }
    return [mean_between $times $powers $from $to]
}
