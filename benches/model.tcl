# Slow-path model against the transistors
# run: signoff sim signoff/channel.toml model --corner tt

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tcl fit.tcl]
source [file join $root tcl batch.tcl]

set dir $env(SIGNOFF_DIR)
cd $dir
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set osdi [file join $root build model slow_path.osdi]
set trim 128
set charge 10
set large_charge 200
set pulse_time 200.25e-9
set charge_per_volt 44.06e-15

# run one deck in batch
proc simulate {name text} {
    batch::simulate $::dir model $name $text
}

proc table {name columns} {
    global dir
    measure::read_table [file join $dir $name] $columns
}

# trim code as eight supply-referred bits
set trim_bits ""
for {set bit 7} {$bit >= 0} {incr bit -1} {
    append trim_bits "et$bit t$bit 0 vdd 0 [expr {($trim >> $bit) & 1}]\n"
}

# preamplifier on the SiPM, loaded with both shapers
puts "model: preamplifier step at trim $trim"
simulate preamp "Preamplifier step on the SiPM bench model
.include $header
.include $netlist
.include $root/benches/trim_source.spice
.include $root/benches/sipm.spice
.param high=1 npe=$charge

vsupply vdd 0 {vdd}
xbias vdd 0 vdd ib_pa ib_buf ib_slow ib_fast ib_disc ib_dac ib_zc bias_gen
vspare_zc ib_zc 0 0
${trim_bits}xstring vdd 0 t7 t6 t5 t4 t3 t2 t1 t0 tap trim_string
xbuffer vdd 0 tap buf buf ib_buf trim_buffer
xfilter buf ref 0 trim_filter
xota vdd 0 ref in pa ib_pa preamp_ota
xfeedback vdd 0 pa in gain ls_loop ls_loop preamp_feedback
xsipm in anode fire sipm
xhv anode 0 sipm_bias
egain gain_source 0 vdd 0 {high}
rgain gain_source gain 1k
vvth vth_source 0 0.5
rvth vth_source vth 100
xslow vdd 0 pa vth gain 0 vdd slow_buf slow_buf slow slow ib_slow slow_shaper
xfast vdd 0 pa vth fast_sum fast_sum fast ib_fast fast_shaper
cslow slow 0 2p
vfire fire 0 pwl(0 0 200n 0 200.5n {npe})

.control
set num_threads=1
save v(pa)
tran 0.5n 800n 0 1n
wrdata preamp_high.txt v(pa)
alterparam high=0
reset
tran 1n 1400n 0 2n
wrdata preamp_low.txt v(pa)
alterparam npe=$large_charge
reset
tran 1n 1400n 0 2n
wrdata preamp_low_large.txt v(pa)
.endc
.end"

lassign [table preamp_high.txt 2] times values
set high [fit::preamp $times $values $pulse_time $charge]
lassign [table preamp_low.txt 2] times values
set low [fit::preamp $times $values $pulse_time $charge]
lassign [table preamp_low_large.txt 2] times values
set low_large [fit::preamp $times $values $pulse_time $large_charge]
lassign [fit::compression $charge [dict get $low step_per_pe] \
    $large_charge [dict get $low_large step_per_pe]] low_step compression_low
puts "model: PA [format %.2f [expr {1e3 * [dict get $high step_per_pe]}]] mV a pe at high gain,\
    [format %.3f [expr {1e3 * $low_step}]] mV a pe at low gain"

# slow shaper alone, from PA's rest level
puts "model: slow-shaper transfer"
simulate shaper "Slow-shaper transfer
.include $header
.include $netlist
.param high=1 rest=[dict get $high baseline]

vsupply vdd 0 {vdd}
xbias vdd 0 vdd ib_pa ib_buf ib_slow ib_fast ib_disc ib_dac ib_zc bias_gen
vspare_zc ib_zc 0 0
egain gain_source 0 vdd 0 {high}
rgain gain_source gain 1k
vvth vth_source 0 0.5
rvth vth_source vth 100
vpa pa 0 dc {rest} ac 1
xslow vdd 0 pa vth gain 0 vdd slow_buf slow_buf slow slow ib_slow slow_shaper
cslow slow 0 2p

.control
set num_threads=1
save v(slow)
op
wrdata shaper_rest.txt v(slow)
ac dec 20 10k 100meg
wrdata shaper_high.txt v(slow)
alterparam high=0
alterparam rest=[dict get $low baseline]
reset
ac dec 20 10k 100meg
wrdata shaper_low.txt v(slow)
.endc
.end"

# The shaper is fitted with four poles: the pole-zero pole, the Sallen-Key
# pair and the follower's output pole. The band stops at 20 MHz, above
# which the buffer and follower add poles that the model leaves out.
lassign [table shaper_high.txt 3] frequencies reals imags
set shaper_high [fit::shaper $frequencies $reals $imags 30e3 20e6 4]
lassign [table shaper_low.txt 3] frequencies reals imags
set shaper_low [fit::shaper $frequencies $reals $imags 30e3 20e6 4]
lassign [table shaper_rest.txt 2] - rest

# model card
set parameters [dict create \
    cf_high [expr {$charge_per_volt / [dict get $high step_per_pe]}] \
    rf_high [expr {[dict get $high tau_decay] * [dict get $high step_per_pe] / $charge_per_volt}] \
    cf_low [expr {$charge_per_volt / $low_step}] \
    rf_low [expr {[dict get $low tau_decay] * $low_step / $charge_per_volt}] \
    compression_low $compression_low \
    tau_rise1 [dict get $high tau_rise1] \
    tau_rise2 [dict get $high tau_rise2] \
    tau_zero_high [dict get $shaper_high tau_zero] \
    tau_pole_high [dict get $shaper_high tau_pole] \
    tau_zero_low [dict get $shaper_low tau_zero] \
    tau_pole_low [dict get $shaper_low tau_pole] \
    shaper_gain [dict get $shaper_high gain] \
    tau_shape [dict get $shaper_high tau_shape] \
    q_shape [dict get $shaper_high q_shape] \
    tau_out [dict get $shaper_high tau_out] \
    baseline $rest]
set card [open [file join $dir slow_path_model.spice] w]
puts $card "* Slow-path model parameters at $env(SIGNOFF_CORNER), written by benches/model.tcl"
puts -nonewline $card ".model slow_path_fit slow_path charge_per_volt=$charge_per_volt"
dict for {name value} $parameters {
    puts -nonewline $card "\n+ $name=[format %.6g $value]"
}
puts $card ""
close $card
dict for {name value} $parameters {
    puts "model: $name [format %.4g $value]"
}

# Verilog-A model at high gain
puts "model: Verilog-A slow path, $charge pe at high gain"
simulate model "Verilog-A slow path
.include [file join $dir slow_path_model.spice]
vfire fire 0 pwl(0 0 200n 0 200.5n $charge)
nslow fire pa slow slow_path_fit high_gain=1

.control
pre_osdi $osdi
set num_threads=1
tran 0.5n 800n 0 1n
wrdata model_slow.txt v(slow)
.endc
.end"

# transistor slow path, from the SiPM to SLOW
puts "model: transistor channel, $charge pe at high gain"
simulate channel "Transistor slow path
.include $header
.include $netlist
.include $root/benches/trim_source.spice
.include $root/spice/channel.spice
.include $root/benches/sipm.spice
.include $root/benches/fixture.spice
.param trim=$trim vth=0.5

vsupply vdd 0 {vdd}
xfix vdd 0 fire gain pp_en fine3 fine2 fine1 fine0 slow trig tmode peak1 peak0 cal_en cal_in fixture
* modes: leading-edge trigger, 100 ns peaking, injector off
vtmode tmode 0 0
vpeak1 peak1 0 0
epeak0 peak0 0 vdd 0 1
vcal_en cal_en 0 0
vcal_in cal_in 0 1
egain gain 0 vdd 0 1
epp pp_en 0 vdd 0 1
efine3 fine3 0 vdd 0 1
efine2 fine2 0 0 0 0
efine1 fine1 0 0 0 0
efine0 fine0 0 0 0 0
vfire fire 0 pwl(0 0 200n 0 200.5n $charge)

.control
set num_threads=1
save v(slow)
tran 0.5n 800n 0 1n
wrdata channel_slow.txt v(slow)
.endc
.end"

# compare the peaks above each baseline
set peaks {}
foreach name {model channel} {
    lassign [table ${name}_slow.txt 2] times slow
    set baseline [measure::mean_between $times $slow 100e-9 $pulse_time]
    lassign [measure::peak $times $slow $baseline $pulse_time] peak peak_time
    puts "model: $name SLOW peak [format %.3f [expr {1e3 * $peak}]] mV at\
        [format %.1f [expr {1e9 * ($peak_time - $pulse_time)}]] ns"
    lappend peaks $peak
}
lassign $peaks model_peak channel_peak
if {$channel_peak <= 0} {
    error "model: the transistor SLOW peak is not positive"
}
puts "peak_error_pct = [format %.3f [expr {100.0 * abs($model_peak - $channel_peak) / $channel_peak}]]"
