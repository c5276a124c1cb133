# Supply current by block in every mode
# run: signoff sim signoff/channel.toml power --corner tt

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl measure.tcl]
source [file join $root tcl batch.tcl]
source [file join $root tcl supply.tcl]

set dir $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# mode name, TMODE, PEAK code, CAL_EN
set settings {
    {default 0 1 0}
    {tmode   1 1 0}
    {peak50  0 0 0}
    {peak150 0 2 0}
    {peak200 0 3 0}
    {cal     0 1 1}
}

# channel with a sense source in each block's supply
set channel [open [file join $root spice channel.spice] r]
lassign [supply::sense [read $channel] channel] sensed blocks
close $channel
set channel [open [file join $dir channel_sensed.spice] w]
puts $channel $sensed
close $channel

# Each setting starts at its operating point with the supply on, so REF and
# IN are settled, and runs 3 us at rest. Currents are read from the
# transient, where any latch has resolved.
set saves "i(vsupply)"
set columns "i(vsupply)"
foreach block $blocks {
    append saves " i(v.xfix.xchan.vsense_$block)"
    append columns " i(v.xfix.xchan.vsense_$block)"
}
set runs ""
foreach setting $settings {
    lassign $setting name tmode peak cal_en
    append runs "alterparam tmode = $tmode
alterparam peak = $peak
alterparam cal_en = $cal_en
reset
tran 5n 3u 0 10n
wrdata power_$name.txt $columns
destroy all
"
}

puts "power: [llength $settings] settings, [llength $blocks] sensed blocks"
batch::simulate $dir power power "Supply current by block and mode
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $dir channel_sensed.spice]
.include $root/benches/sipm.spice
.include $root/benches/fixture.spice
.param trim=128 vth=0.5 tmode=0 peak=1 cal_en=0

vsupply vdd 0 {vdd}
xfix vdd 0 fire gain pp_en fine3 fine2 fine1 fine0 slow trig tmode peak1 peak0 cal_en cal_in fixture
etmode tmode 0 vdd 0 {tmode}
epeak1 peak1 0 vdd 0 {floor(peak / 2)}
epeak0 peak0 0 vdd 0 {peak - 2 * floor(peak / 2)}
ecal_en cal_en 0 vdd 0 {cal_en}
vcal_in cal_in 0 1
egain gain 0 vdd 0 1
epp pp_en 0 vdd 0 1
vfire fire 0 0

* fine code 8
efine3 fine3 0 vdd 0 1
vfine2 fine2 0 0
vfine1 fine1 0 0
vfine0 fine0 0 0

.control
set num_threads=1
save $saves
$runs.endc
.end"

# mean currents from 2 to 3 us
foreach setting $settings {
    set name [lindex $setting 0]
    set table [measure::read_table [file join $dir power_$name.txt] [expr {2 * ([llength $blocks] + 1)}]]
    set times [lindex $table 0]
    set total [expr {-1e6 * [measure::mean_between $times [lindex $table 1] 2e-6 3e-6]}]
    set parts {}
    set column 3
    foreach block $blocks {
        set current [expr {1e6 * [measure::mean_between $times [lindex $table $column] 2e-6 3e-6]}]
        lappend parts "$block [format %.1f $current]"
        incr column 2
    }
    puts "power: $name, [format %.1f $total] uA in all: [join $parts {, }] uA"
    puts "${name}_mw = [format %.4f [expr {1e-3 * $total * $vdd}]]"
}
