# Threshold search and fine-threshold bisection
# run: signoff sim signoff/channel.toml threshold --corner tt --samples 0
# with noise: signoff sim signoff/search.toml search_noise --corner tt --samples 0

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl measure.tcl]

set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set trims {0 255}

# Mode: le (TMODE low, the default), tmode, noise or noise_tmode. With TMODE
# high the bench keeps only the search and the bisection at the found code,
# since the fine DAC and its steps do not depend on the mode. The noise
# modes place every code's threshold at trim code 128, with TMODE low or
# high, and run the search logic in Icarus against them, with the fast
# path's noise from .noise added to each trial.
set mode [expr {[llength $argv] > 0 ? [lindex $argv 0] : "le"}]
if {$mode ni {le tmode noise noise_tmode}} {
    error "threshold: mode must be le, tmode, noise or noise_tmode, got '$mode'"
}
set noisy [expr {$mode in {noise noise_tmode}}]
if {$noisy} {
    set trims {128}
    source [file join $root tcl rtl.tcl]
}
set tmode_level [expr {$mode in {tmode noise_tmode}}]
set probe_codes {0 8 15}
set tolerance 0.004
set target 0.5
set searches 1000

# Write the deck. The search logic drives FINE when SEARCH is at 1 V;
# otherwise FINE holds the code set on CODE3 to CODE0, the logic stays in
# reset and the clock is still. SEARCH, the code and the charge (NPE, in pe)
# are sources that each trial alters, so that only a change of trim code
# parses the deck again.
set deck [file join $dir threshold.sp]
set channel [open $deck w]
puts $channel "Threshold search and bisection
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include $root/benches/trim_source.spice
.include $root/spice/channel.spice
.include $root/benches/sipm.spice
.include $root/benches/fixture.spice
.param trim=0 vth=0.5 tmode_level=$tmode_level
[expr {$noisy ? ".option sparse" : ""}]

vsupply vdd 0 {vdd}
xfix vdd 0 fire gain pp_en fine3 fine2 fine1 fine0 slow trig tmode peak1 peak0 cal_en cal_in fixture
* modes: trigger as the bench's mode, 100 ns peaking, injector off
vtmode tmode 0 {tmode_level*vdd}
vpeak1 peak1 0 0
epeak0 peak0 0 vdd 0 1
vcal_en cal_en 0 0
vcal_in cal_in 0 1
egain gain 0 vdd 0 1
epp pp_en 0 vdd 0 1

vsearch search 0 1
vcode3 code3 0 {vdd}
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vnpe npe 0 0 ac 1

vclk clk_free 0 pulse(0 {vdd} 100n 1n 1n 11.5n 25n)
vrst rst_free 0 pwl(0 0 150n 0 150.001n {vdd})
vstart start_free 0 pwl(0 0 300n 0 300.001n {vdd} 400n {vdd} 400.001n 0)
bclk clk 0 v = v(search) * v(clk_free)
brst rst_n 0 v = v(search) * v(rst_free)
bstart start 0 v = v(search) * v(start_free)
ain \[clk rst_n start trig\] \[d_clk d_rst_n d_start d_trig\] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
asearch \[d_clk d_rst_n d_start d_trig\] \[d_fine3 d_fine2 d_fine1 d_fine0 d_cal d_done\] search
.model search d_cosim simulation=\"$root/build/rtl/thr_search_cosim.so\"
aout \[d_fine3 d_fine2 d_fine1 d_fine0 d_cal d_done\] \[s3 s2 s1 s0 cal done\] to_supply
.model to_supply dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n

bfine3 fine3 0 v = v(search) * v(s3) + (1 - v(search)) * v(code3)
bfine2 fine2 0 v = v(search) * v(s2) + (1 - v(search)) * v(code2)
bfine1 fine1 0 v = v(search) * v(s1) + (1 - v(search)) * v(code1)
bfine0 fine0 0 v = v(search) * v(s0) + (1 - v(search)) * v(code0)

xcal cal cal_stair cal_charge
vcharge charge 0 pwl(0 0 40n 0 40.5n 1)
bfire fire 0 v = v(cal_stair) + v(npe) * v(charge)
.end"
close $channel

# ngspice in pipe mode, one command at a time
set ngspice [open "|ngspice -p [list $deck] 2>@1" r+]
fconfigure $ngspice -buffering line

# Send one command and return what it printed. A run that a stop condition
# ends is expected only where the caller says so.
proc send {command {stopped 0}} {
    global ngspice
    puts $ngspice $command
    puts $ngspice "echo @@done@@"
    set lines {}
    while {1} {
        if {[gets $ngspice line] < 0} {
            error "threshold: ngspice ended during '$command'"
        }
        if {[string trim $line] eq "@@done@@"} break
        if {[regexp -nocase {^\s*error} $line] || (!$stopped && [string match "*simulation interrupted*" $line])} {
            error "threshold: ngspice: $line (during '$command')"
        }
        lappend lines $line
    }
    return $lines
}

# value printed under a name by the last command, or fail
proc value {lines name} {
    foreach line $lines {
        set equals [string first = $line]
        if {$equals < 0 || [string trim [string range $line 0 [expr {$equals - 1}]]] ne $name} {
            continue
        }
        set number [lindex [string range $line [expr {$equals + 1}] end] 0]
        if {[string is double -strict $number]} {
            return $number
        }
    }
    error "threshold: no value for $name"
}

proc setup {args} {
    global vdd
    foreach {name value} $args {
        switch $name {
            search {send "alter vsearch dc = $value"}
            npe    {send "alter vnpe dc = $value"}
            code {
                foreach bit {3 2 1 0} {
                    send "alter vcode$bit dc = [expr {(($value >> $bit) & 1) * $vdd}]"
                }
            }
            default {error "threshold: no source for '$name'"}
        }
    }
}

send "set num_threads=1"
send "save v(trig) v(done) v(s3) v(s2) v(s1) v(s0) v(xfix.xchan.fast) v(xfix.xchan.vt) v(xfix.vth)"

# One injection of $charge pe at code $code: fired, quiet or high. With
# TMODE high TRIG is a pulse of about 40 ns some 45 ns after the charge,
# well inside the window.
proc trial {code charge} {
    global vdd
    setup search 0 code $code npe $charge
    send "tran 1n 190n 0 1n"
    set before [value [send "meas tran before max v(trig) from=20n to=40n"] before]
    set after [value [send "meas tran after max v(trig) from=40n to=190n"] after]
    if {$before > $vdd / 2} {
        return high
    }
    return [expr {$after > $vdd / 2 ? "fired" : "quiet"}]
}

# Bisect the probe codes, place the other codes through them by their
# levels, and run the search logic in Icarus against those thresholds with
# the noise at the discriminator's input on each trial. Returns the largest
# error from 0.5 pe, the share of searches beyond 0.1 pe and the noise in
# pe rms, an estimate since ngspice's devices are silent in transient.
proc noisy_search {trim mv_per_pe levels} {
    global dir root tolerance target searches probe_codes
    set anchors [dict create]
    foreach code $probe_codes {
        dict set anchors $code [measure::bisect [list trial $code] 0.0 3.0 $tolerance]
        puts "threshold: trim $trim, code $code fires at [format %.3f [dict get $anchors $code]] pe"
    }
    set thresholds [measure::place $levels $anchors]

    # Noise of FAST against VT at code 8, over FAST's peak a photoelectron.
    # The integrated noise is the current plot after the analysis.
    setup search 0 code 8 npe 0
    send "save all"
    send "noise v(xfix.xchan.fast,xfix.xchan.vt) vnpe dec 20 100 1g"
    set rms [value [send "print onoise_total"] onoise_total]
    set sigma [expr {1e3 * $rms / $mv_per_pe}]
    puts "threshold: trim $trim, noise of FAST - VT [format %.3f [expr {1e3 * $rms}]] mV rms,\
        [format %.4f $sigma] pe (estimate)"

    # the search logic in Icarus, many times
    set table [file join $dir thresholds_$trim.txt]
    set channel [open $table w]
    set code 0
    foreach threshold $thresholds {
        puts $channel "$code $threshold"
        incr code
    }
    close $channel
    set end "thr_search_noise: end"
    set output [rtl::run [file join $dir noisy_search] thr_search_noise \
        [lmap source {benches/logic/thr_search_noise.sv benches/logic/fast_path_model.sv rtl/thr_search.sv} {
            file join $root $source
        }] \
        [list +table=$table +sigma=$sigma +searches=$searches +seed=1]]
    if {[rtl::figure $output timeouts $end] != 0} {
        error "threshold: a search in Icarus did not end"
    }
    set counts [rtl::found $output $end]
    for {set code 0} {$code < 16} {incr code} {
        set count [lindex $counts $code]
        if {$count > 0} {
            puts "threshold: trim $trim, code $code at [format %.3f [lindex $thresholds $code]] pe\
                found in $count of $searches searches"
        }
    }
    lassign [measure::search_error $thresholds $counts $target 0.1] largest beyond
    puts "threshold: trim $trim, largest error [format %.3f $largest] pe,\
        [format %.1f [expr {100 * $beyond}]] % of searches beyond 0.1 pe"
    return [list $largest $beyond $sigma]
}

set errors {}
set untrimmed {}
set steps {}
set backward 0
set covers {}
foreach trim $trims {
    send "alterparam trim=$trim"
    send reset

    # search in d_cosim
    if {!$noisy} {
        puts "threshold: trim $trim, search"
        # Stop once DONE is nearly high, when the last bit has settled with
        # it. A search that has not ended by 40 us leaves no DONE to measure.
        setup search 1 npe 0
        set done_level [expr {0.95 * $vdd}]
        send "stop when v(done) > $done_level"
        send "tran 1n 40u 0 2n" 1
        send "delete all"
        set done_time [value [send "meas tran done_time when v(done)=$done_level rise=1"] done_time]
        set found 0
        foreach bit {3 2 1 0} {
            set level [value [send "meas tran bit$bit find v(s$bit) at=$done_time"] bit$bit]
            set found [expr {$found | (($level > $vdd / 2) << $bit)}]
        }
        puts "threshold: trim $trim, DONE after [format %.2f [expr {$done_time * 1e6}]] us at FINE $found"
    }

    if {$mode eq "tmode"} {
        set fires [measure::bisect [list trial $found] 0.0 3.0 $tolerance]
        puts "threshold: trim $trim, TMODE high, code $found fires at [format %.3f $fires] pe"
        lappend errors [expr {abs($fires - $target)}]
        continue
    }

    # signal at FAST for one photoelectron
    setup search 0 code 15 npe 1
    send "tran 0.5n 240n 0 0.5n"
    set base [value [send "meas tran base avg v(xfix.xchan.fast) from=20n to=40n"] base]
    set top [value [send "meas tran top max v(xfix.xchan.fast) from=40n to=240n"] top]
    set mv_per_pe [expr {1e3 * ($top - $base)}]
    puts "threshold: trim $trim, FAST [format %.2f $mv_per_pe] mV a pe"

    # fine DAC at every code, from operating points
    set levels {}
    for {set code 0} {$code < 16} {incr code} {
        setup search 0 code $code npe 0
        send op
        lappend levels [expr {1e3 * [value [send "print v(xfix.xchan.vt)-v(xfix.vth)"] "v(xfix.xchan.vt)-v(xfix.vth)"]}]
    }
    if {$noisy} {
        lassign [noisy_search $trim $mv_per_pe $levels] largest beyond noise_pe
        lappend errors $largest
        continue
    }

    lassign [measure::largest_step $levels] step_mv monotonic
    set previous [lindex $levels 0]
    foreach level [lrange $levels 1 end] {
        if {$level <= $previous} {
            incr backward
        }
        set previous $level
    }
    puts "threshold: trim $trim, VT - VTH from [format %.2f [lindex $levels 0]] to\
        [format %.2f [lindex $levels end]] mV, largest step [format %.3f $step_mv] mV"
    lappend steps [expr {$step_mv / $mv_per_pe}]

    # bisect the charge at the found code and the probe codes
    set threshold [dict create]
    foreach code [lsort -unique -integer [concat $found $probe_codes]] {
        dict set threshold $code [measure::bisect [list trial $code] 0.0 3.0 $tolerance]
        puts "threshold: trim $trim, code $code fires at [format %.3f [dict get $threshold $code]] pe"
    }

    # keep the levels and thresholds for the datasheet's plot
    set table [open [file join $dir levels_$trim.txt] w]
    for {set code 0} {$code < 16} {incr code} {
        puts $table "$code [lindex $levels $code] [expr {$code == $found}]"
    }
    close $table
    set table [open [file join $dir fires_$trim.txt] w]
    dict for {code charge} $threshold {
        puts $table "$code $charge [expr {$code == $found}]"
    }
    close $table

    lappend errors [expr {abs([dict get $threshold $found] - $target)}]
    lappend untrimmed [dict get $threshold 8]
    lappend covers [expr {min($target - [dict get $threshold 0], [dict get $threshold 15] - $target)}]
}

puts $ngspice quit
catch {close $ngspice}

puts "error_pe = [format %.4f [measure::worst $errors {} 0.1]]"
if {$mode eq "tmode"} {
    exit 0
}
if {$noisy} {
    puts "noise_pe = [format %.4f $noise_pe]"
    puts "beyond_percent = [format %.2f [expr {100 * $beyond}]]"
    exit 0
}
# the untrimmed threshold further from 0.5 pe
set worst_untrimmed [lindex $untrimmed 0]
foreach value $untrimmed {
    if {abs($value - $target) > abs($worst_untrimmed - $target)} {
        set worst_untrimmed $value
    }
}
puts "untrimmed_pe = [format %.4f $worst_untrimmed]"
puts "step_pe = [format %.4f [measure::worst $steps {} 0.15]]"
puts "cover_pe = [format %.4f [measure::worst $covers 0 {}]]"
puts "backward_steps = $backward"
