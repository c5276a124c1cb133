# Trigger latency and the peak-timed jitter estimate

source [file join [file dirname [info script]] .. .. tcl datasheet.tcl]

set vdd $env(SIGNOFF_VDD)
set modes {0 le 1 tmode}
foreach {level mode} $modes {
    lassign [measure::read_table [file join $env(SIGNOFF_DIR) trigger_$level.txt] 8] \
        times fire - trig - d - azi
    foreach {charge level_v after} {1 0.5 0 10 6.0 1e-6} {
        set injected [measure::crossing $times $fire $level_v rise $after]
        set edge [measure::crossing $times $trig [expr {$vdd / 2}] rise $injected]
        puts "${mode}_latency_${charge}pe_ns = [format %.3f [expr {1e9 * ($edge - $injected)}]]"
    }
}

# Slope of D against AZI where it falls through zero after the 1 pe peak,
# TMODE high. The crossing is the first after the node has risen by 1 mV.
lassign [measure::read_table [file join $env(SIGNOFF_DIR) trigger_1.txt] 8] times fire - trig - d - azi
set input [lmap a $d b $azi {expr {$a - $b}}]
set injected [measure::crossing $times $fire 0.5 rise]
set risen [measure::crossing $times $input 1e-3 rise $injected]
set slope [measure::slope_at_crossing $times $input 0.0 fall $risen]

lassign [measure::read_table [file join $env(SIGNOFF_DIR) trigger_noise.txt] 2] frequencies densities
lassign [datasheet::timing_jitter $frequencies $densities $slope] rms jitter
puts "trigger: TMODE, 1 pe, D falls at [format %.3f [expr {-1e-6 * $slope}]] mV/ns with\
    [format %.1f [expr {1e6 * $rms}]] uV rms at D (estimate from .noise)"
puts "tmode_jitter_1pe_ps = [format %.1f [expr {1e12 * $jitter}]]"
