shaper, fine DAC and discriminator block testbench

* preamplifier stand-in: 40 mV a pe, 9 ns rise, 200 ns decay, 200 ohm
.param parest=0.39 mvpe=40m trise=4n tdecay=200n
.param t1pe=4u t10pe=6u
.param vthref={0.5*vdd/1.8}
.func pulse(t0, npe) {npe*mvpe*tdecay/(tdecay-trise)*u(time-t0)*(exp(-(time-t0)/tdecay)-exp(-(time-t0)/trise))}
bpa pasrc 0 v = parest + pulse(t1pe, 1) + pulse(t10pe, 10)
rpa pasrc pa 200

* VTH from a source with 100 ohm
vvth vthsrc 0 {vthref}
rvth vthsrc vth 100

* supplies, one per cell for its current
vdd vdd 0 {vdd}
vdd_slow vdd vdd_slow 0
vdd_fast vdd vdd_fast 0
vdd_dac vdd vdd_dac 0
vdd_disc vdd vdd_disc 0

* bias currents into the IB pins
iib_slow 0 ib_slow 5u
iib_fast 0 ib_fast 5u
iib_dac 0 ib_dac 5u
iib_disc 0 ib_disc 5u

* high gain
vgain gain 0 {vdd}

* fine code steps 0 to 15 every 200 ns, then holds 8 for the pulses
vfine0 fine0 0 pwl(0 0 200n 0 201n {vdd} 400n {vdd} 401n 0 600n 0 601n {vdd} 800n {vdd} 801n 0
+ 1000n 0 1001n {vdd} 1200n {vdd} 1201n 0 1400n 0 1401n {vdd} 1600n {vdd} 1601n 0
+ 1800n 0 1801n {vdd} 2000n {vdd} 2001n 0 2200n 0 2201n {vdd} 2400n {vdd} 2401n 0
+ 2600n 0 2601n {vdd} 2800n {vdd} 2801n 0 3000n 0 3001n {vdd} 3200n {vdd} 3201n 0)
vfine1 fine1 0 pwl(0 0 400n 0 401n {vdd} 800n {vdd} 801n 0 1200n 0 1201n {vdd} 1600n {vdd} 1601n 0
+ 2000n 0 2001n {vdd} 2400n {vdd} 2401n 0 2800n 0 2801n {vdd} 3200n {vdd} 3201n 0)
vfine2 fine2 0 pwl(0 0 800n 0 801n {vdd} 1600n {vdd} 1601n 0 2400n 0 2401n {vdd} 3200n {vdd} 3201n 0)
vfine3 fine3 0 pwl(0 0 1600n 0 1601n {vdd})

* shapers, each loop wire carries an injection pair
xslow vdd_slow 0 pa vth gain 0 vdd slow_buf slow_buf slow_fb slow ib_slow slow_shaper
vinj_slow slow slow_fb dc 0 ac 0
iinj_slow 0 slow dc 0 ac 0
cslow slow 0 2p

xfast vdd_fast 0 pa vth fast_sum fast_fb fast ib_fast fast_shaper
vinj_fast fast_sum fast_fb dc 0 ac 0
iinj_fast 0 fast_sum dc 0 ac 0

* threshold and discriminator
xdac vdd_dac 0 vth fine3 fine2 fine1 fine0 vt ib_dac dac_fb dac_sense fine_dac
vinj_dac dac_sense dac_fb dc 0 ac 0
iinj_dac 0 dac_sense dc 0 ac 0

xdisc vdd_disc 0 fast vt trig ib_disc discriminator
ctrig trig 0 20f

.control
set num_threads=1
save vdd pa vth slow fast vt trig slow_fb fast_fb fast_sum dac_fb dac_sense
+ vdd_slow#branch vdd_fast#branch vdd_dac#branch vdd_disc#branch
+ vinj_slow#branch vinj_fast#branch vinj_dac#branch

* Measure the loop gains first, at the operating point with fine code 0.
* cph() unwraps the phase, so each margin is folded into -90 to 270 degrees.
echo "shaper_tb: slow loop gain"
alter @vinj_slow[acmag]=1
ac dec 20 1k 3g
let tv = -v(slow)/v(slow_fb)
set tvplot = $curplot
alter @vinj_slow[acmag]=0
alter @iinj_slow[acmag]=1
ac dec 20 1k 3g
let ti = -(i(vinj_slow) - 1)/i(vinj_slow)
let t = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let tdb = db(t)
let pmv = 180 + 180/pi*cph(t)
meas ac slow_fc_hz when tdb=0 fall=1
meas ac tmp_slow_pm find pmv when tdb=0 fall=1
let slow_pm_deg = tmp_slow_pm - 360*floor((tmp_slow_pm + 90)/360)
print slow_pm_deg
alter @iinj_slow[acmag]=0

echo "shaper_tb: fast loop gain"
alter @vinj_fast[acmag]=1
ac dec 20 1k 3g
let tv = -v(fast_sum)/v(fast_fb)
set tvplot = $curplot
alter @vinj_fast[acmag]=0
alter @iinj_fast[acmag]=1
ac dec 20 1k 3g
let ti = -(i(vinj_fast) - 1)/i(vinj_fast)
let t = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let tdb = db(t)
let pmv = 180 + 180/pi*cph(t)
meas ac fast_fc_hz when tdb=0 fall=1
meas ac tmp_fast_pm find pmv when tdb=0 fall=1
let fast_pm_deg = tmp_fast_pm - 360*floor((tmp_fast_pm + 90)/360)
print fast_pm_deg
alter @iinj_fast[acmag]=0

echo "shaper_tb: fine DAC loop gain"
alter @vinj_dac[acmag]=1
ac dec 20 100 1g
let tv = -v(dac_sense)/v(dac_fb)
set tvplot = $curplot
alter @vinj_dac[acmag]=0
alter @iinj_dac[acmag]=1
ac dec 20 100 1g
let ti = -(i(vinj_dac) - 1)/i(vinj_dac)
let t = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let tdb = db(t)
let pmv = 180 + 180/pi*cph(t)
meas ac dac_fc_hz when tdb=0 fall=1
meas ac tmp_dac_pm find pmv when tdb=0 fall=1
let dac_pm_deg = tmp_dac_pm - 360*floor((tmp_dac_pm + 90)/360)
print dac_pm_deg
alter @iinj_dac[acmag]=0

* code sweep, then 1 and 10 pe at code 8, PA at its low rest level
echo "shaper_tb: transient, PA rest 0.39 V"
tran 0.2n 7.5u 0 0.5n

* supply currents at code 8, before the pulses
meas tran tmp_islow avg i(vdd_slow) from=3.4u to=3.9u
meas tran tmp_ifast avg i(vdd_fast) from=3.4u to=3.9u
meas tran tmp_idac avg i(vdd_dac) from=3.4u to=3.9u
meas tran tmp_idisc avg i(vdd_disc) from=3.4u to=3.9u
let i_slow_ua = tmp_islow*1e6
let i_fast_ua = tmp_ifast*1e6
let i_dac_ua = tmp_idac*1e6
let i_disc_ua = tmp_idisc*1e6
print i_slow_ua i_fast_ua i_dac_ua i_disc_ua

* baselines
meas tran slow_base_v avg v(slow) from=3.4u to=3.9u
meas tran tmp_fbase avg v(fast) from=3.4u to=3.9u
meas tran tmp_vth avg v(vth) from=3.4u to=3.9u
let fast_offset_mv = abs(tmp_fbase - tmp_vth)*1000
print fast_offset_mv

* fine code steps
let dvt = v(vt) - v(vth)
let codes = vector(16)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tk = ($k + 1)*200n - 10n
  meas tran tmp_dvt find dvt at=$&tk
  let tmp_mv = tmp_dvt*1000
  let codes[$k] = tmp_mv
  echo "vt_code{$k}_mv = $&tmp_mv"
end
let steps = codes[1,15] - codes[0,14]
let lsb_mv = (codes[15] - codes[0])/15
let step_max_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
print lsb_mv step_max_mv step_min_mv

* one pe
meas tran tmp_s1 max v(slow) from=4u to=4.6u
let slow_pe_mv = (tmp_s1 - slow_base_v)*1000
let dslow = deriv(v(slow))
meas tran tmp_ts1 when dslow=0 fall=1 from=4.03u to=4.6u
let slow_tp_ns = (tmp_ts1 - 4u)*1e9
meas tran tmp_f1 max v(fast) from=4u to=4.2u
let fast_pe_mv = (tmp_f1 - tmp_fbase)*1000
let dfast = deriv(v(fast))
meas tran tmp_tf1 when dfast=0 fall=1 from=4.005u to=4.2u
let fast_tp_ns = (tmp_tf1 - 4u)*1e9
meas tran tmp_fu min v(fast) from=4.03u to=5u
let fast_undershoot_pct = (tmp_fbase - tmp_fu)/(tmp_f1 - tmp_fbase)*100
print slow_pe_mv slow_tp_ns fast_pe_mv fast_tp_ns fast_undershoot_pct

* trigger delays at code 8
let halfvdd = 0.5*v(vdd)
meas tran tmp_d1 when v(trig)=halfvdd rise=1 from=3.9u
meas tran tmp_d10 when v(trig)=halfvdd rise=1 from=5.9u
let trig_1pe_ns = (tmp_d1 - 4u)*1e9
let trig_10pe_ns = (tmp_d10 - 6u)*1e9
let walk_ns = trig_1pe_ns - trig_10pe_ns
print trig_1pe_ns trig_10pe_ns walk_ns

* threshold above the FAST baseline at codes 0, 8 and 15
let lsb_pe = lsb_mv/fast_pe_mv
let step_pe = step_max_mv/fast_pe_mv
let thr_code0_mv = codes[0] - (tmp_fbase - tmp_vth)*1000
let thr_code8_mv = codes[8] - (tmp_fbase - tmp_vth)*1000
let thr_code15_mv = codes[15] - (tmp_fbase - tmp_vth)*1000
let thr_code0_pe = thr_code0_mv/fast_pe_mv
let thr_code8_pe = thr_code8_mv/fast_pe_mv
let thr_code15_pe = thr_code15_mv/fast_pe_mv
print lsb_pe step_pe thr_code0_mv thr_code0_pe thr_code8_mv thr_code8_pe thr_code15_mv thr_code15_pe

* PA at its high rest level
echo "shaper_tb: transient, PA rest 0.91 V"
alterparam parest=0.91
reset
tran 0.2n 5u 0 0.5n
meas tran slow_base_hi_v avg v(slow) from=3.6u to=3.9u
meas tran tmp_s2 max v(slow) from=4u to=4.6u
let slow_pe_hi_mv = (tmp_s2 - slow_base_hi_v)*1000
meas tran tmp_fbase2 avg v(fast) from=3.6u to=3.9u
meas tran tmp_f2 max v(fast) from=4u to=4.2u
let fast_pe_hi_mv = (tmp_f2 - tmp_fbase2)*1000
print slow_pe_hi_mv fast_pe_hi_mv

* standby, every IB at zero
echo "shaper_tb: standby"
alter iib_slow dc=0
alter iib_fast dc=0
alter iib_dac dc=0
alter iib_disc dc=0
tran 1n 2u 0 5n
meas tran trig_standby_v max v(trig) from=0.5u to=2u
echo "shaper_tb: done"
.endc
.end
