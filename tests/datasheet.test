# Datasheet measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. tcl datasheet.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# flat density from 0 to band, finely sampled
proc flat {density band count} {
    set frequencies {}
    set densities {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend frequencies [expr {$band * $i / double($count)}]
        lappend densities $density
    }
    return [list $frequencies $densities]
}

puts "datasheet: timing jitter"

test jitter-flat {1 mV rms over 1 mV/ns is 1 ns} -body {
    lassign [flat 1e-6 1e6 1000] frequencies densities
    lassign [datasheet::timing_jitter $frequencies $densities 1e6] rms jitter
    list [near $rms 1e-3 1e-9] [near $jitter 1e-9 1e-15]
} -result {1 1}

test jitter-slope {twice the slope halves the jitter, a falling slope counts the same} -body {
    lassign [flat 1e-6 1e6 1000] frequencies densities
    set steep [lindex [datasheet::timing_jitter $frequencies $densities -2e6] 1]
    set slow [lindex [datasheet::timing_jitter $frequencies $densities 1e6] 1]
    list [near $steep 0.5e-9 1e-15] [near $slow 1e-9 1e-15]
} -result {1 1}

test jitter-density {twice the density doubles the jitter} -body {
    lassign [flat 2e-6 1e6 1000] frequencies densities
    near [lindex [datasheet::timing_jitter $frequencies $densities 1e6] 1] 2e-9 1e-15
} -result 1

test jitter-flat_slope {a slope of zero fails} -body {
    lassign [flat 1e-6 1e6 10] frequencies densities
    datasheet::timing_jitter $frequencies $densities 0.0
} -returnCodes error -match glob -result {*slope at the crossing is zero}

test jitter-garbled {a word among the densities fails} -body {
    datasheet::timing_jitter {1e3 1e4 1e5} {1e-6 x 1e-6} 1e6
} -returnCodes error -match glob -result {*not a number*}

test jitter-order {frequencies that fall fail} -body {
    datasheet::timing_jitter {1e5 1e4 1e3} {1e-6 1e-6 1e-6} 1e6
} -returnCodes error -match glob -result {*x must rise}

puts "datasheet: noise triggers"

test rice-flat {flat band: rms, zero rate B/sqrt(3), rate at two rms} -body {
    lassign [flat 1e-6 1e6 1000] frequencies densities
    lassign [datasheet::rice_rate $frequencies $densities 2e-3] rms zero rate
    list [near $rms 1e-3 1e-9] [near $zero [expr {1e6 / sqrt(3)}] 5.0] \
        [near $rate [expr {1e6 / sqrt(3) * exp(-2)}] 1.0]
} -result {1 1 1}

test rice-double {twice the density: twice the rms, the same zero rate} -body {
    lassign [flat 1e-6 1e6 100] frequencies densities
    lassign [flat 2e-6 1e6 100] - doubled
    lassign [datasheet::rice_rate $frequencies $densities 0] rms_one zero_one
    lassign [datasheet::rice_rate $frequencies $doubled 0] rms_two zero_two
    list [near [expr {$rms_two / $rms_one}] 2.0 1e-9] [near $zero_two $zero_one 1e-6]
} -result {1 1}

test rice-level {a higher level gives fewer crossings} -body {
    lassign [flat 1e-6 1e6 100] frequencies densities
    set low [lindex [datasheet::rice_rate $frequencies $densities 1e-3] 2]
    set high [lindex [datasheet::rice_rate $frequencies $densities 3e-3] 2]
    near [expr {$low / $high}] [expr {exp(4)}] 1e-6
} -result 1

test rice-below {a level below the mean fails} -body {
    lassign [flat 1e-6 1e6 10] frequencies densities
    datasheet::rice_rate $frequencies $densities -1e-3
} -returnCodes error -match glob -result {*above the mean}

test rice-garbled {a word fails} -body {
    datasheet::rice_rate {0 1e6} {1e-6 nan} 1e-3
} -returnCodes error -match glob -result {*not a number*}

test rice-order {frequencies that fall fail} -body {
    datasheet::rice_rate {1e6 0} {1e-6 1e-6} 1e-3
} -returnCodes error -match glob -result {*must rise}

puts "datasheet: linear range"

test range-knee {the 1 % point lies between the last charge inside and the first outside} -body {
    lassign [datasheet::linear_range {1 2 4 8 16} {10 20 40 80 120} 1.0] charge inside
    list [near $charge 8.69367088607595 1e-9] $inside
} -result {1 0}

test range-offset {an offset of the line is no error} -body {
    datasheet::linear_range {1 2 4 8 16} {9 19 39 79 159} 1.0
} -result {16 1}

test range-tolerance {a looser tolerance reaches further} -body {
    set tight [lindex [datasheet::linear_range {1 2 4 8 16} {10 20 40 80 120} 1.0] 0]
    set loose [lindex [datasheet::linear_range {1 2 4 8 16} {10 20 40 80 120} 5.0] 0]
    expr {$loose > $tight}
} -result 1

test range-sign {falling peaks fail} -body {
    datasheet::linear_range {1 2 4} {-10 -20 -40} 1.0
} -returnCodes error -match glob -result {*no rising peak}

test range-order {charges that fall fail} -body {
    datasheet::linear_range {4 2 1} {40 20 10} 1.0
} -returnCodes error -match glob -result {*must rise}

test range-garbled {a missing peak fails} -body {
    datasheet::linear_range {1 2 4} {10 20} 1.0
} -returnCodes error -match glob -result {*}

puts "datasheet: settling"

test settle-exponential {an exponential settles to 1 % at 4.6 tau} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 10000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        lappend values [expr {1.0 - exp(-$t / 1e-6)}]
    }
    near [datasheet::settle_time $times $values 1.0 0.01] [expr {1e-6 * log(100)}] 2e-9
} -result 1

test settle-falling {a falling approach settles the same} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 10000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        lappend values [expr {2.0 + exp(-$t / 2e-6)}]
    }
    near [datasheet::settle_time $times $values 2.0 0.01] [expr {2e-6 * log(100)}] 2e-9
} -result 1

test settle-tolerance {a tolerance of zero fails} -body {
    datasheet::settle_time {0 1} {0 1} 1 0
} -returnCodes error -match glob -result {*positive}

test crossing-last {the last edge of either direction} -body {
    set times {0 1 2 3 4 5 6}
    list [datasheet::last_crossing $times {0 1 1 0 0 0 0} 0.5] \
        [datasheet::last_crossing $times {0 0 0 0 1 1 1} 0.5]
} -result {2.5 3.5}

test crossing-none {no edge gives the first time} -body {
    datasheet::last_crossing {0 1 2} {0 0 0} 0.5
} -result 0

puts "datasheet: largest within a limit"

test within-interpolated {the limit is met between two points} -body {
    datasheet::largest_within {0 1 2} {0.1 0.5 2.0} 1.5
} -result {1.6666666666666665 0}

test within-all {every point inside gives the last} -body {
    datasheet::largest_within {0 1 2} {0.1 0.5 1.0} 1.5
} -result {2 1}

test within-first {a first point outside fails} -body {
    datasheet::largest_within {0 1 2} {2.0 0.5 1.0} 1.5
} -returnCodes error -match glob -result {*first point*}

test within-garbled {a word fails} -body {
    datasheet::largest_within {0 1 x} {0.1 0.5 1.0} 1.5
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
