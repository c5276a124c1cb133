Bias generator start-up with its receiving cells
* run: signoff sim signoff/channel.toml startup --corner tt
.include $ROOT/benches/sipm.spice

* supplies, ramped over 1 us and over 100 us
vfast supply_fast 0 pwl(0 0 1u {vdd})
vslow supply_slow 0 pwl(0 0 100u {vdd})

* enable follows each supply, then drops at 130 us for the standby check
vmode mode 0 pwl(0 1 130u 1 130.01u 0)
efast_en enable_fast 0 vol='v(supply_fast) * v(mode)'
eslow_en enable_slow 0 vol='v(supply_slow) * v(mode)'

* bias generator supply current sense
vdd_fast supply_fast vdd_fast 0
vdd_slow supply_slow vdd_slow 0

xfast vdd_fast 0 enable_fast fpa fbuf fslow ffast fdisc fdac fzc bias_gen
xslow vdd_slow 0 enable_slow spa sbuf sslow sfast sdisc sdac szc bias_gen

* Receiving cells wired as in the channel, each IB input behind a current
* sense. The trim string is replaced by a tap at code 128 (0.223 VDD), and
* IN carries the SiPM model. TMODE follows VDD, so that zero_cross takes its
* current.
.subckt receivers VDD VSS PP_EN pa buf slow fast disc dac zc
vpa pa ib_pa 0
vbuf buf ib_buf 0
vslow slow ib_slow 0
vfast fast ib_fast 0
vdisc disc ib_disc 0
vdac dac ib_dac 0
vzc zc ib_zc 0

* trim buffer and filter
etap tap VSS VDD VSS 0.2228
xbuffer VDD VSS tap buffer_out buffer_out ib_buf trim_buffer
xfilter buffer_out ref VSS trim_filter

* preamplifier at high gain
egain gain VSS VDD VSS 1
xota VDD VSS ref in pa_out ib_pa preamp_ota
xfeedback VDD VSS pa_out in gain ls_loop ls_loop preamp_feedback
xsipm in anode VSS sipm
xhv anode VSS sipm_bias

* shapers, fine DAC at code 8 and discriminator
vvth vth_source VSS 0.5
rvth vth_source vth 100
efine3 fine3 VSS VDD VSS 1
xslow VDD VSS pa_out vth gain VSS VDD slow_buf slow_buf slow_out slow_out ib_slow slow_shaper
xfast VDD VSS pa_out vth fast_sum fast_sum fast_out ib_fast fast_shaper
xdac VDD VSS vth fine3 VSS VSS VSS vt ib_dac dac_loop dac_loop fine_dac
xdisc VDD VSS fast_out vt le ib_disc discriminator
etmode tmode VSS VDD VSS 1
xzc VDD VSS fast_out vth le tmode ib_zc zc_az zc_az trig zero_cross
cslow slow_out VSS 2p
ctrig trig VSS 20f
.ends receivers

xload_fast supply_fast 0 enable_fast fpa fbuf fslow ffast fdisc fdac fzc receivers
xload_slow supply_slow 0 enable_slow spa sbuf sslow sfast sdisc sdac szc receivers

* Use Gear integration. Trapezoidal steps ring by 1 % on the sensed currents
* of the capacitive bias lines and would read as late settling.
.option method=gear

.control
set num_threads=1
save vdd_fast#branch vdd_slow#branch
save v.xload_fast.vpa#branch v.xload_fast.vbuf#branch v.xload_fast.vslow#branch
save v.xload_fast.vfast#branch v.xload_fast.vdisc#branch v.xload_fast.vdac#branch v.xload_fast.vzc#branch
save v.xload_slow.vpa#branch v.xload_slow.vbuf#branch v.xload_slow.vslow#branch
save v.xload_slow.vfast#branch v.xload_slow.vdisc#branch v.xload_slow.vdac#branch v.xload_slow.vzc#branch
save @m.xfast.xmsu.msky130_fd_pr__nfet_01v8[id] @m.xfast.xmsw2.msky130_fd_pr__pfet_01v8[id]

echo "startup: both ramps to 150 us"
tran 10n 150u 0 20n

* settling of every output after the end of its ramp
let settle_us = 0
let end_fast = 1u
let end_slow = 100u
foreach ramp fast slow
  let ramp_end = end_{$ramp}
  foreach out pa buf slow fast disc dac zc
    meas tran final find v.xload_{$ramp}.v{$out}#branch at=129u
    let error = abs(v.xload_{$ramp}.v{$out}#branch / final - 1)
    let late = (error gt 0.01) * (time lt 129u) * time
    let settle = (vecmax(late) - ramp_end) / 1u
    echo "startup: ramp $ramp output $out final $&final settle $&settle us"
    if settle gt settle_us
      let settle_us = settle
    end
  end
end

* active currents and start-up devices, 1 us ramp
meas tran pa_active find v.xload_fast.vpa#branch at=129u
meas tran buf_active find v.xload_fast.vbuf#branch at=129u
meas tran slow_active find v.xload_fast.vslow#branch at=129u
meas tran supply_active find vdd_fast#branch at=129u
meas tran injector find @m.xfast.xmsu.msky130_fd_pr__nfet_01v8[id] at=129u
meas tran bleed find @m.xfast.xmsw2.msky130_fd_pr__pfet_01v8[id] at=129u

* standby currents
meas tran pa_standby find v.xload_fast.vpa#branch at=149u
meas tran slow_standby find v.xload_fast.vslow#branch at=149u
meas tran supply_standby find vdd_fast#branch at=149u

let ib_pa_ua = abs(pa_active) / 1u
let ib_buf_ua = abs(buf_active) / 1u
let ib_slow_ua = abs(slow_active) / 1u
let idd_ua = abs(supply_active) / 1u
let startup_na = abs(injector) / 1n
let bleed_na = abs(bleed) / 1n
let ib_pa_standby_ua = abs(pa_standby) / 1u
let ib_slow_standby_ua = abs(slow_standby) / 1u
let idd_standby_ua = abs(supply_standby) / 1u
print settle_us idd_ua ib_pa_ua ib_buf_ua ib_slow_ua startup_na bleed_na
print ib_pa_standby_ua ib_slow_standby_ua idd_standby_ua
.endc
.end
