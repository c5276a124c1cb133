Trim chain block bench

* supply and bias
vdd vdd 0 {vdd}
iib vdd ib 5u

* Each bit is its own DC level plus a common step from code 0 to 255 at 10 us,
* driven through 200 ohm with 2 ns edges.
vstep step 0 pwl(0 0 10u 0 10.002u {vdd})
vb7 bit7 step 0
vb6 bit6 step 0
vb5 bit5 step 0
vb4 bit4 step 0
vb3 bit3 step 0
vb2 bit2 step 0
vb1 bit1 step 0
vb0 bit0 step 0
rb7 bit7 trim7 200
rb6 bit6 trim6 200
rb5 bit5 trim5 200
rb4 bit4 trim4 200
rb3 bit3 trim3 200
rb2 bit2 trim2 200
rb1 bit1 trim1 200
rb0 bit0 trim0 200

* trim chain, loop broken between OUT (amplifier side) and INN
xstring vdd 0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 tap trim_string
xbuffer vdd 0 tap inn out ib trim_buffer
vinj out inn dc 0 ac 1
iinj 0 out dc 0 ac 0
xfilter out ref 0 trim_filter

* preamplifier input gate
cgate ref 0 3p

* KLU breaks .noise
.option sparse

.control
set num_threads=1

* read the supply
op
let sample = v(vdd)
setplot const
let supply = op.sample
let margins = vector(2)
let slot = 0

* noise at REF, mid code, where the string source resistance peaks.
* Run it first, before any save list, so that it keeps its output.
alter vb7 dc = $&supply
echo "code 128: noise"
noise v(ref) vinj dec 10 10 10meg 1
setplot const
let ref_noise_100hz_nv = noise1.onoise_spectrum[10] / 1n
let ref_noise_1mhz_nv = noise1.onoise_spectrum[50] / 1n
let filter_res_100hz_nv = noise1.onoise_r.xfilter.xrf.rbody[10] / 1n
let filter_res_1mhz_nv = noise1.onoise_r.xfilter.xrf.rbody[50] / 1n
let string_res_100hz_nv = noise1.onoise_r.xstring.xrtop.rbody[10] / 1n

alter vb7 dc = 0

* loop gain at both ends of the range
save vdd tap out inn ref vinj#branch
foreach code 0 255
  let level = supply * $code / 255
  foreach bit 7 6 5 4 3 2 1 0
    alter vb$bit dc = $&level
  end

  echo "code $code: loop gain"
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 10 1g
  let tv = -v(out) / v(inn)
  set voltage_plot = $curplot
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 10 1g
  let ti = -(i(vinj) - 1) / i(vinj)
  let tv = {$voltage_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = cph(loop) * 180 / pi
  let unity_hz = -1
  meas ac unity_hz when loop_db = 0 fall = 1
  let margin = 0
  if unity_hz gt 0
    meas ac phase_unity find loop_phase at = unity_hz
    let margin = 180 + phase_unity
  end
  let low_db = loop_db[0]
  echo "code $code: loop gain $&low_db dB at 10 Hz, unity $&unity_hz Hz, margin $&margin deg"
  set loop_plot = $curplot
  setplot const
  let margins[slot] = {$loop_plot}.margin
  let slot = slot + 1
end
let pm_code0_deg = margins[0]
let pm_code255_deg = margins[1]
let pm_deg = vecmin(margins)
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0

* REF settling after a code step from 0 to 255
foreach bit 7 6 5 4 3 2 1 0
  alter vb$bit dc = 0
end
echo "code step 0 to 255: transient to 400 us"
tran 10n 400u 0 200n
meas tran ref_start find v(ref) at = 9u
meas tran ref_final find v(ref) at = 399u
let half_lsb = (ref_final - ref_start) / 510
let late = (abs(v(ref) - ref_final) gt half_lsb) * (time lt 399u) * time
let settle = (vecmax(late) - 10u) / 1u
set step_plot = $curplot
setplot const
let ref_settle_us = {$step_plot}.settle

print pm_deg pm_code0_deg pm_code255_deg ref_settle_us
print ref_noise_1mhz_nv ref_noise_100hz_nv filter_res_1mhz_nv filter_res_100hz_nv string_res_100hz_nv
.endc
.end
