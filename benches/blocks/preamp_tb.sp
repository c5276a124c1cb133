preamp block testbench
.include $ROOT/benches/sipm.spice

* trim ends scale with the supply, tsel picks one
.param tsel=0 gsel=1 npe=1 ramp=0
.param ref_lo={0.14*vdd/1.8} ref_hi={0.66*vdd/1.8}
.param pa_lo={ref_lo+0.22} pa_hi={vdd-0.42}

* ramp > 0 turns the supply into a ramp of that length for the start-up runs
vdd vdd 0 dc {vdd} pwl(0 {ramp > 0 ? 0 : vdd} {max(ramp, 1n)} {vdd})

* REF through the trim filter impedance, kept noiseless
vref refsrc 0 {ref_lo + tsel*(ref_hi-ref_lo)}
rref refsrc ref 1.6meg noisy=0
cref ref 0 10p
vnin ref ref_ota dc 0 ac 0

* bias and gain select, IB clamped near VDD like the bias_gen mirror
iib 0 ib 10u
dib ib vdd dclamp
.model dclamp d(is=1e-15)
vgain gain 0 {gsel*vdd}

* amplifier and feedback, PA wire broken by vinj
xota vdd 0 ref_ota in pa_ota ib preamp_ota
vinj pa_ota pa dc 0 ac 0
iinj 0 pa_ota dc 0 ac 0
xfb vdd 0 pa in gain ls_loop ls_loop preamp_feedback
cshaper pa 0 1.5p

* SiPM on IN
xsipm in anode fire sipm pe_per_volt=1
xbias anode 0 sipm_bias
vfire fire 0 pwl(0 0 100n 0 102n {npe})

* open-loop copy, output held at the PA extreme by a DC servo; the gain is
* read as v(paol) over the input difference, which the servo does not change
vddol vddol 0 {vdd}
iibol 0 ibol 10u
dibol ibol vddol dclamp
vinpol inpol 0 {ref_lo + tsel*(ref_hi-ref_lo)}
vtarget patarget 0 {pa_lo + tsel*(pa_hi-pa_lo)}
eol inoldc 0 vol='v(inpol) + v(paol) - v(patarget)'
vacol inol inoldc dc 0 ac 0
xol vddol 0 inpol inol paol ibol preamp_ota
col paol 0 1.5p

.control
set num_threads=1

* KLU breaks .noise
option sparse

* low trim end, high gain: input-referred noise at the OTA input, run first so that its plot is noise1
echo "preamp_tb: noise"
alter @vnin[acmag]=1
noise v(pa) vnin lin 3 1meg 3meg
setplot noise1
let noise_1 = inoise_spectrum[0]*1e9
let noise_2 = inoise_spectrum[1]*1e9
let noise_3 = inoise_spectrum[2]*1e9
set noise_1 = "$&noise_1"
set noise_2 = "$&noise_2"
set noise_3 = "$&noise_3"
alter @vnin[acmag]=0

* low trim end, high gain: operating point and standby
echo "preamp_tb: operating point, low trim end"
op
let ls_shift_v = v(pa) - v(in)
set ls_shift_v = "$&ls_shift_v"
let idd_ua = -i(vdd)*1e6
set idd_ua = "$&idd_ua"
let in_active = v(in)
set in_active = "$&in_active"
alter iib dc=1u
op
let in_standby = v(in)
let idd_standby_ua = -i(vdd)*1e6
set idd_standby_ua = "$&idd_standby_ua"
let shift_lo = abs(in_standby - $in_active)*1000
set shift_lo = "$&shift_lo"
alter iib dc=10u

* low trim end, high gain: loop gain
echo "preamp_tb: loop gain, high gain, low trim end"
alter @vinj[acmag]=1
ac dec 20 1k 1g
let tv = -v(pa_ota)/v(pa)
set tvplot = $curplot
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1k 1g
let ti = -(i(vinj) - 1)/i(vinj)
let t = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let tdb = db(t)
let pmv = 180 + 180/pi*cph(t)
meas ac fc_hg_lo when tdb=0 fall=1
meas ac pm_hg_lo find pmv when tdb=0 fall=1
set pm_hg_lo = "$&pm_hg_lo"
let fc = fc_hg_lo/1e6
set fc_hg_lo = "$&fc"
alter @iinj[acmag]=0

* low trim end: open-loop gain at the PA floor
echo "preamp_tb: open-loop gain at the PA floor"
alter @vacol[acmag]=1
ac lin 1 1k 1k
let gain_pa_lo_db = db(v(paol)/(v(inol) - v(inpol)))
alter @vacol[acmag]=0
set gain_pa_lo_db = "$&gain_pa_lo_db"

* low trim end, standby loop gain
echo "preamp_tb: loop gain in standby"
alter iib dc=1u
alter @vinj[acmag]=1
ac dec 20 1k 1g
let tv = -v(pa_ota)/v(pa)
set tvplot = $curplot
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1k 1g
let ti = -(i(vinj) - 1)/i(vinj)
let t = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let tdb = db(t)
let pmv = 180 + 180/pi*cph(t)
meas ac fc_sb when tdb=0 fall=1
meas ac pm_sb_deg find pmv when tdb=0 fall=1
set pm_sb = "$&pm_sb_deg"
alter @iinj[acmag]=0
alter iib dc=10u

* low trim end, high gain: 1 pe
echo "preamp_tb: 1 pe, high gain, low trim end"
tran 1n 1.5u 0 0.2n
meas tran base_hg_lo find v(pa) at=99n
meas tran peak_hg_lo max v(pa) from=100n to=1.5u
let amp_hg_lo = (peak_hg_lo - base_hg_lo)*1000
meas tran t10 when v(pa)=base_hg_lo+0.1*(peak_hg_lo-base_hg_lo) rise=1
meas tran t90 when v(pa)=base_hg_lo+0.9*(peak_hg_lo-base_hg_lo) rise=1
let rise_ns = (t90 - t10)*1e9
set rise_ns = "$&rise_ns"
set amp_hg_lo = "$&amp_hg_lo"

* low trim end, low gain: loop gain, 1 pe and 200 pe
echo "preamp_tb: low gain, low trim end"
alterparam gsel=0
reset
alter @vinj[acmag]=1
ac dec 20 1k 1g
let tv = -v(pa_ota)/v(pa)
set tvplot = $curplot
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1k 1g
let ti = -(i(vinj) - 1)/i(vinj)
let t = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let tdb = db(t)
let pmv = 180 + 180/pi*cph(t)
meas ac fc_lg_lo when tdb=0 fall=1
meas ac pm_lg_lo find pmv when tdb=0 fall=1
set pm_lg_lo = "$&pm_lg_lo"
let fc = fc_lg_lo/1e6
set fc_lg_lo = "$&fc"
alter @iinj[acmag]=0
tran 1n 0.6u 0 0.2n
meas tran base_lg1_lo find v(pa) at=99n
meas tran peak_lg1_lo max v(pa) from=100n to=0.6u
let amp_lg1_lo = (peak_lg1_lo - base_lg1_lo)*1000
set amp_lg1_lo = "$&amp_lg1_lo"
alterparam npe=200
reset
tran 1n 0.6u 0 0.2n
meas tran base_lg200_lo find v(pa) at=99n
meas tran peak_lg200_lo max v(pa) from=100n to=0.6u
let amp_lg200_lo = (peak_lg200_lo - base_lg200_lo)*1000
let ratio_lo = amp_lg200_lo/(200*$amp_lg1_lo)
set amp_lg200_lo = "$&amp_lg200_lo"
set ratio_lo = "$&ratio_lo"

* high trim end, high gain
echo "preamp_tb: operating point, high trim end"
alterparam tsel=1
alterparam gsel=1
alterparam npe=1
reset
op
let ls_shift_hi_v = v(pa) - v(in)
set ls_shift_hi_v = "$&ls_shift_hi_v"
let in_active = v(in)
set in_active = "$&in_active"
alter iib dc=1u
op
let in_standby = v(in)
let shift_hi = abs(in_standby - $in_active)*1000
set shift_hi = "$&shift_hi"
alter iib dc=10u

echo "preamp_tb: loop gain, high gain, high trim end"
alter @vinj[acmag]=1
ac dec 20 1k 1g
let tv = -v(pa_ota)/v(pa)
set tvplot = $curplot
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1k 1g
let ti = -(i(vinj) - 1)/i(vinj)
let t = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let tdb = db(t)
let pmv = 180 + 180/pi*cph(t)
meas ac fc_hg_hi when tdb=0 fall=1
meas ac pm_hg_hi find pmv when tdb=0 fall=1
set pm_hg_hi = "$&pm_hg_hi"
alter @iinj[acmag]=0

echo "preamp_tb: open-loop gain at the PA ceiling"
alter @vacol[acmag]=1
ac lin 1 1k 1k
let gain_pa_hi_db = db(v(paol)/(v(inol) - v(inpol)))
alter @vacol[acmag]=0
set gain_pa_hi_db = "$&gain_pa_hi_db"

echo "preamp_tb: 1 pe, high gain, high trim end"
tran 1n 1.5u 0 0.2n
meas tran base_hg_hi find v(pa) at=99n
meas tran peak_hg_hi max v(pa) from=100n to=1.5u
let amp_hg_hi = (peak_hg_hi - base_hg_hi)*1000
set amp_hg_hi = "$&amp_hg_hi"

* high trim end, low gain
echo "preamp_tb: low gain, high trim end"
alterparam gsel=0
reset
alter @vinj[acmag]=1
ac dec 20 1k 1g
let tv = -v(pa_ota)/v(pa)
set tvplot = $curplot
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 20 1k 1g
let ti = -(i(vinj) - 1)/i(vinj)
let t = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
let tdb = db(t)
let pmv = 180 + 180/pi*cph(t)
meas ac fc_lg_hi when tdb=0 fall=1
meas ac pm_lg_hi find pmv when tdb=0 fall=1
set pm_lg_hi = "$&pm_lg_hi"
alter @iinj[acmag]=0
tran 1n 0.6u 0 0.2n
meas tran base_lg1_hi find v(pa) at=99n
meas tran peak_lg1_hi max v(pa) from=100n to=0.6u
let amp_lg1_hi = (peak_lg1_hi - base_lg1_hi)*1000
set amp_lg1_hi = "$&amp_lg1_hi"
alterparam npe=200
reset
tran 1n 0.6u 0 0.2n
meas tran base_lg200_hi find v(pa) at=99n
meas tran peak_lg200_hi max v(pa) from=100n to=0.6u
let amp_lg200_hi = (peak_lg200_hi - base_lg200_hi)*1000
let ratio_hi = amp_lg200_hi/(200*$amp_lg1_hi)
set amp_lg200_hi = "$&amp_lg200_hi"
set ratio_hi = "$&ratio_hi"

* supply ramps of 1 us and 100 us: both references must start, and IN must
* reach REF once the REF filter (16 us) has recovered from the gate kick
echo "preamp_tb: start-up, 1 us supply ramp"
alterparam tsel=0
alterparam gsel=1
alterparam npe=0
alterparam ramp=1u
reset
tran 100n 150u 0 100n
let shift_t = v(pa) - v(in)
let error_t = abs(v(in) - v(refsrc))*1000
meas tran start_fast find shift_t at=150u
meas tran start_fast_in find error_t at=150u
set start_fast = "$&start_fast"
set start_fast_in = "$&start_fast_in"
echo "preamp_tb: start-up, 100 us supply ramp"
alterparam ramp=100u
reset
tran 100n 250u 0 100n
let shift_t = v(pa) - v(in)
let error_t = abs(v(in) - v(refsrc))*1000
meas tran start_slow find shift_t at=250u
meas tran start_slow_in find error_t at=250u
set start_slow = "$&start_slow"
set start_slow_in = "$&start_slow_in"

* report
let standby_shift = max($shift_lo, $shift_hi)
echo "ls_shift_v = $ls_shift_v"
echo "ls_shift_hi_v = $ls_shift_hi_v"
echo "idd_ua = $idd_ua"
echo "idd_standby_ua = $idd_standby_ua"
echo "in_standby_shift_mv = $&standby_shift"
echo "gain_pa_lo_db = $gain_pa_lo_db"
echo "gain_pa_hi_db = $gain_pa_hi_db"
echo "pm_hg_lo_deg = $pm_hg_lo"
echo "pm_hg_hi_deg = $pm_hg_hi"
echo "pm_lg_lo_deg = $pm_lg_lo"
echo "pm_lg_hi_deg = $pm_lg_hi"
echo "pm_standby_deg = $pm_sb"
echo "fc_hg_lo_mhz = $fc_hg_lo"
echo "fc_lg_lo_mhz = $fc_lg_lo"
echo "pa_hg_mv_per_pe = $amp_hg_lo"
echo "pa_hg_hi_mv_per_pe = $amp_hg_hi"
echo "pa_hg_rise_ns = $rise_ns"
echo "pa_lg_mv_per_pe = $amp_lg1_lo"
echo "pa_lg_200pe_mv = $amp_lg200_lo"
echo "pa_lg_200pe_hi_mv = $amp_lg200_hi"
echo "lg_ratio = $ratio_lo"
echo "lg_ratio_hi = $ratio_hi"
echo "startup_shift_fast_v = $start_fast"
echo "startup_shift_slow_v = $start_slow"
echo "startup_in_error_fast_mv = $start_fast_in"
echo "startup_in_error_slow_mv = $start_slow_in"
echo "noise_in_1mhz_nv = $noise_1"
echo "noise_in_2mhz_nv = $noise_2"
echo "noise_in_3mhz_nv = $noise_3"
.endc
.end
