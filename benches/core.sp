Drawn core loops: preamplifier at high gain and trim buffer
* run: signoff sim signoff/core.toml core --corner tt
.include $ROOT/benches/sipm.spice
.include $ROOT/build/trim_filter.spice
.include $ROOT/build/cal_inject.spice
.param tap_level=0.14

* Each loop is broken where the channel closes it, on the wire between two
* ports, driving side first. Bias currents stand in for bias_gen when active.
vsupply vdd 0 {vdd}
vgain gain 0 {vdd}
ipa vdd ib_pa 10u
ibuf vdd ib_buf 5u

* trim tap, scaled with the supply, behind the string's output resistance
vtap tap_source 0 {tap_level*vdd/1.8}
rtap tap_source tap 200k

* trim buffer, broken between OUT and INN, into the trim filter
xbuffer vdd 0 tap buf_in buf ib_buf trim_buffer
vinj_buf buf buf_in dc 0 ac 0
iinj_buf 0 buf dc 0 ac 0
xfilter buf ref 0 trim_filter

* calibration injector, disabled: its shunt switch holds CI on buf
vcal_en cal_en_source 0 0
rcal_en cal_en_source cal_en 1k
vcal_in cal_in_source 0 1
rcal_in cal_in_source cal_in 50
xcal vdd 0 in buf cal_en cal_in cal_inject

* preamplifier, broken between preamp_ota OUT and preamp_feedback PA
xota vdd 0 ref in pa ib_pa preamp_ota
vinj_pa pa pa_fb dc 0 ac 0
iinj_pa 0 pa dc 0 ac 0
xfeedback vdd 0 pa_fb in gain ls_loop ls_loop preamp_feedback

* SiPM on IN
xsipm in anode fire sipm
xhv anode 0 sipm_bias
vfire fire 0 0

* Shaper inputs on PA, as slow_shaper and fast_shaper draw them at high
* gain in the default PEAK setting: each input MIM into its resistor to the
* shaper reference. The amplifier gates behind them are left out.
vshaper vref 0 0.5
xcslow slow_x pa sky130_fd_pr__cap_mim_m3_1 w=12 l=12.2
xrpz slow_x pa 0 sky130_fd_pr__res_high_po w=0.35 l=663
xrslow vref slow_x 0 sky130_fd_pr__res_high_po w=0.35 l=360.31
xcfast fast_p pa sky130_fd_pr__cap_mim_m3_1 w=14.7 l=15
xrfast vref fast_p 0 sky130_fd_pr__res_high_po w=0.35 l=16.6

.control
set num_threads=1
foreach level 0.14 0.66
  alterparam tap_level = $level
  reset
  alter @vinj_pa[acmag]=1
  ac dec 20 1 10g
  set file = loop_pa_{$level}_v.txt
  wrdata $file v(pa) v(pa_fb)
  alter @vinj_pa[acmag]=0
  alter @iinj_pa[acmag]=1
  ac dec 20 1 10g
  set file = loop_pa_{$level}_i.txt
  wrdata $file i(vinj_pa)
  alter @iinj_pa[acmag]=0
  alter @vinj_buf[acmag]=1
  ac dec 20 1 10g
  set file = loop_buf_{$level}_v.txt
  wrdata $file v(buf) v(buf_in)
  alter @vinj_buf[acmag]=0
  alter @iinj_buf[acmag]=1
  ac dec 20 1 10g
  set file = loop_buf_{$level}_i.txt
  wrdata $file i(vinj_buf)
  alter @iinj_buf[acmag]=0
end
.endc
.end
