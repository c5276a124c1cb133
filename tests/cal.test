# Injection measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc ramp {from to count} {
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [expr {$from + ($to - $from) * $i / double($count - 1)}]
    }
    return $values
}

# a step of $height at $delay that decays with $tau
proc decay {times height tau delay} {
    set values {}
    foreach t $times {
        if {$t < $delay} {
            lappend values 0.0
        } else {
            lappend values [expr {$height * exp(-($t - $delay) / $tau)}]
        }
    }
    return $values
}

puts "cal: excursions"

set times [ramp 0 1e-6 1001]

test excursion-negative {a dip larger than the bump wins, with its sign} -body {
    set values [lmap t $times {expr {
        $t >= 200e-9 && $t < 300e-9 ? 0.52 : ($t >= 500e-9 && $t < 600e-9 ? 0.47 : 0.5)}}]
    lassign [measure::excursion $times $values 0.5 0 1e-6] step time
    list [near $step -0.03 1e-12] [near $time 500e-9 1e-12]
} -result {1 1}

test excursion-positive {a bump larger than the dip wins, in the other order} -body {
    set values [lmap t $times {expr {
        $t >= 200e-9 && $t < 300e-9 ? 0.47 : ($t >= 500e-9 && $t < 600e-9 ? 0.54 : 0.5)}}]
    lassign [measure::excursion $times $values 0.5 0 1e-6] step time
    list [near $step 0.04 1e-12] [near $time 500e-9 1e-12]
} -result {1 1}

test excursion-window {a larger step outside the window is left out} -body {
    set values [lmap t $times {expr {
        $t >= 200e-9 && $t < 300e-9 ? 0.6 : ($t >= 500e-9 && $t < 600e-9 ? 0.49 : 0.5)}}]
    lassign [measure::excursion $times $values 0.5 400e-9 1e-6] step
    near $step -0.01 1e-12
} -result 1

test excursion-empty {a window with no sample fails} -body {
    measure::excursion {0 1 2} {0 1 0} 0 5 6
} -returnCodes error -match glob -result {excursion: no sample*}

test excursion-garbled {a word among the values fails} -body {
    measure::excursion {0 1 2} {0 x 0} 0 0 2
} -returnCodes error -match glob -result {*not a number*}

puts "cal: charge"

test integral-decay {a 7 ns decay of 6.3 uA carries 44.1 fC} -body {
    set fine [ramp 0 500e-9 50001]
    set current [decay $fine 6.294e-6 7e-9 100e-9]
    near [measure::integral $fine $current 50e-9 500e-9] 44.06e-15 0.05e-15
} -result 1

test integral-sign {a current of the other sign gives the charge of the other sign} -body {
    measure::integral {0 1 2 3} {0 -2 -2 0} 0 3
} -result -4.0

test integral-window {only the samples inside the window count} -body {
    measure::integral {0 1 2 3 4} {5 1 1 1 5} 1 3
} -result 2.0

test integral-empty {a window with one sample fails} -body {
    measure::integral {0 1 2} {1 1 1} 1.5 6
} -returnCodes error -match glob -result {*fewer than two*}

test integral-garbled {a word among the values fails} -body {
    measure::integral {0 1 2} {1 nan 1} 0 2
} -returnCodes error -match glob -result {*not a number*}

puts "cal: trigger edges"

test edges-window {rising edges inside the window are counted, and only those} -body {
    set t {0 10 20 30 40 50 60 70}
    set v {0 1.8 0 1.8 0 1.8 0 0}
    list [measure::edges_between $t $v 0.9 0 70] [measure::edges_between $t $v 0.9 15 70] \
         [measure::edges_between $t $v 0.9 60 70]
} -result {3 2 0}

test edges-fall {a falling edge alone is no edge} -body {
    measure::edges_between {0 10 20 30} {1.8 1.8 0 0} 0.9 0 30
} -result 0

test edges-garbled {a garbled trigger fails} -body {
    measure::edges_between {0 10 20} {0 high 0} 0.9 0 20
} -returnCodes error -match glob -result {*not a number*}

puts "cal: reported figures"

test furthest-orders {the value furthest from the target, in either order} -body {
    list [measure::furthest {0.88 1.12 1.05} 1.0] [measure::furthest {1.05 1.12 0.88} 1.0] \
         [measure::furthest {1.13 0.9} 1.0] [measure::furthest {0.9 1.13} 1.0]
} -result {1.12 1.12 1.13 1.13}

test furthest-below {a value below the target can be the furthest} -body {
    list [measure::furthest {0.85 1.1} 1.0] [measure::furthest {1.1 0.85} 1.0]
} -result {0.85 0.85}

test furthest-empty {no values fail} -body {
    measure::furthest {} 1.0
} -returnCodes error -match glob -result {*at least 1*}

test furthest-garbled {a word fails} -body {
    measure::furthest {1.0 one} 1.0
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
