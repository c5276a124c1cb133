# Datasheet measurements

package provide datasheet 1.0
source [file join [file dirname [info script]] measure.tcl]

namespace eval datasheet {
    namespace export *
}

# Trapezoidal integral of y over x, with x rising.
proc datasheet::integral {name xs ys} {
    measure::numbers $name $xs 2
    measure::numbers $name $ys 2
    measure::same_length $name $xs $ys
    set sum 0.0
    set previous_x {}
    foreach x $xs y $ys {
        if {$previous_x ne ""} {
            if {$x <= $previous_x} {
                error "$name: x must rise"
            }
            set sum [expr {$sum + 0.5 * ($y + $previous_y) * ($x - $previous_x)}]
        }
        set previous_x $x
        set previous_y $y
    }
    return $sum
}

# noise triggers

# Rice's formula for stationary Gaussian noise of one-sided density
# (V/rtHz): the rms, the rate of upward zero crossings and the rate of
# upward crossings of a level above the mean. Returns {rms zero_rate rate}.
# The rate is an estimate from .noise, since the channel's devices are
# silent in transient.
proc datasheet::rice_rate {frequencies densities level} {
    measure::numbers rice_rate $frequencies 2
    measure::numbers rice_rate $densities 2
    measure::numbers rice_rate [list $level]
    measure::same_length rice_rate $frequencies $densities
    if {$level < 0} {
        error "rice_rate: the level must lie above the mean"
    }
    set powers {}
    set moments {}
    foreach f $frequencies density $densities {
        if {$density < 0} {
            error "rice_rate: negative noise density $density"
        }
        lappend powers [expr {$density * $density}]
        lappend moments [expr {$f * $f * $density * $density}]
    }
    set power [integral rice_rate $frequencies $powers]
    if {$power <= 0} {
        error "rice_rate: no noise power"
    }
    set rms [expr {sqrt($power)}]
    set zero_rate [expr {sqrt([integral rice_rate $frequencies $moments] / $power)}]
    set rate [expr {$zero_rate * exp(-0.5 * ($level / $rms) ** 2)}]
    return [list $rms $zero_rate $rate]
}

# Timing jitter of a threshold crossing: the rms of the noise at the
# crossing node, from its one-sided density (V/rtHz), over the magnitude of
# the node's slope there (V/s). The result is in seconds, and it is an
# estimate, since the channel's devices are silent in transient.
proc datasheet::timing_jitter {frequencies densities slope} {
    measure::numbers timing_jitter $frequencies 2
    measure::numbers timing_jitter $densities 2
    measure::numbers timing_jitter [list $slope]
    measure::same_length timing_jitter $frequencies $densities
    if {$slope == 0} {
        error "timing_jitter: the slope at the crossing is zero"
    }
    set powers {}
    foreach density $densities {
        if {$density < 0} {
            error "timing_jitter: negative noise density $density"
        }
        lappend powers [expr {$density * $density}]
    }
    set rms [expr {sqrt([integral timing_jitter $frequencies $powers])}]
    return [list $rms [expr {$rms / abs($slope)}]]
}

# linear range

# The largest charge up to which the peaks stay within tolerance_pct of
# their own best-fit line: the INL of the charges up to it, in percent of
# the fitted span, as the specification measures low-gain linearity. An
# offset of the line is no error. Between the last charge inside and the
# first outside, the INL is interpolated. Returns {charge inside}, where
# inside is 1 when every charge stayed within the tolerance and the charge
# is then only a lower bound.
proc datasheet::linear_range {charges peaks tolerance_pct} {
    measure::numbers linear_range $charges 3
    measure::numbers linear_range $peaks 3
    measure::same_length linear_range $charges $peaks
    set previous_charge {}
    foreach charge $charges {
        if {$charge <= 0} {
            error "linear_range: charges must be positive"
        }
        if {$previous_charge ne "" && $charge <= $previous_charge} {
            error "linear_range: charges must rise"
        }
        set previous_charge $charge
    }
    if {[lindex [measure::line_fit [lrange $charges 0 2] [lrange $peaks 0 2]] 0] <= 0} {
        error "linear_range: the smallest charges give no rising peak"
    }

    # INL of the charges up to each, from the second, where it is 0
    set inls [list 0.0]
    for {set last 2} {$last < [llength $charges]} {incr last} {
        lappend inls [measure::inl_percent [lrange $charges 0 $last] [lrange $peaks 0 $last]]
    }
    return [largest_within [lrange $charges 1 end] $inls $tolerance_pct]
}

# settling

# The last time at which values lie further than tolerance from final,
# or the first time if they never do.
proc datasheet::settle_time {times values final tolerance} {
    measure::numbers settle_time $times 2
    measure::numbers settle_time $values 2
    measure::numbers settle_time [list $final $tolerance]
    measure::same_length settle_time $times $values
    if {$tolerance <= 0} {
        error "settle_time: the tolerance must be positive"
    }
    set last [lindex $times 0]
    foreach t $times value $values {
        if {abs($value - $final) > $tolerance} {
            set last $t
        }
    }
    return $last
}

# The time of the last crossing of level in either direction, or the
# first time if there is none.
proc datasheet::last_crossing {times values level} {
    set rising [measure::crossings $times $values $level rise]
    set falling [measure::crossings $times $values $level fall]
    set all [lsort -real [concat $rising $falling]]
    if {[llength $all] == 0} {
        return [lindex $times 0]
    }
    return [lindex $all end]
}

# The largest x whose figure stays at or below limit, interpolated between
# the last x inside and the first outside. xs rise and the first must lie
# inside. Returns {x inside}, where inside is 1 when every x stayed inside.
proc datasheet::largest_within {xs figures limit} {
    measure::numbers largest_within $xs 2
    measure::numbers largest_within $figures 2
    measure::numbers largest_within [list $limit]
    measure::same_length largest_within $xs $figures
    if {[lindex $figures 0] > $limit} {
        error "largest_within: the first point already exceeds $limit"
    }
    set previous_x {}
    foreach x $xs figure $figures {
        if {$previous_x ne "" && $x <= $previous_x} {
            error "largest_within: x must rise"
        }
        if {$figure > $limit} {
            set share [expr {($limit - $previous_figure) / ($figure - $previous_figure)}]
            return [list [expr {$previous_x + $share * ($x - $previous_x)}] 0]
        }
        set previous_x $x
        set previous_figure $figure
    }
    return [list [lindex $xs end] 1]
}
