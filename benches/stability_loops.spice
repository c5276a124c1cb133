* Every feedback loop of the channel, broken for the stability benches
* (benches/stability.sp, benches/stability_peak.sp), which include it and
* drive its injection sources. Run through those decks.
.param vth=0.5
* Every loop of the channel is broken where it closes at the top level, on
* the wire between two ports, driving side first. The cells and loads are
* those of the channel, with fine code 8.
vsupply vdd 0 {vdd}
vpp pp_en 0 {vdd}
vtmode tmode 0 {vdd}
egain gain_source 0 vdd 0 1
rgain gain_source gain 1k
vvth vth_source 0 {vth}
rvth vth_source vth 100

* trim code and fine code 8; the control block sets the trim bits, the gain
* and PEAK by alter, so that a change of setting needs no new parse
et7 t7 0 vdd 0 0
et6 t6 0 vdd 0 0
et5 t5 0 vdd 0 0
et4 t4 0 vdd 0 0
et3 t3 0 vdd 0 0
et2 t2 0 vdd 0 0
et1 t1 0 vdd 0 0
et0 t0 0 vdd 0 0
rt7 t7 trim7 1k
rt6 t6 trim6 1k
rt5 t5 trim5 1k
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k
vf3 fine3 0 {vdd}
vf2 fine2 0 0
vf1 fine1 0 0
vf0 fine0 0 0

xbias vdd 0 pp_en ib_pa ib_buf ib_slow ib_fast ib_disc ib_dac ib_zc bias_gen

* trim buffer, broken between OUT and INN
xstring vdd 0 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 tap trim_string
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
xfeedback vdd 0 pa_fb in gain ls_drive ls_gate preamp_feedback

* level-shift reference, broken between LS_DRIVE and LS_GATE
vinj_ls ls_drive ls_gate dc 0 ac 0
iinj_ls 0 ls_drive dc 0 ac 0
xsipm in anode fire sipm
xhv anode 0 sipm_bias
vfire fire 0 0

* slow shaper, its buffer broken between BUF and BUF_FB and its follower
* between OUT and FB, in every PEAK setting
epeak1 peak1 0 vdd 0 0
epeak0 peak0 0 vdd 0 1
xslow vdd 0 pa vth gain peak1 peak0 slow_buf slow_buf_fb slow_fb slow ib_slow slow_shaper
vinj_sbuf slow_buf slow_buf_fb dc 0 ac 0
iinj_sbuf 0 slow_buf dc 0 ac 0
vinj_slow slow slow_fb dc 0 ac 0
iinj_slow 0 slow dc 0 ac 0
cslow slow 0 2p

* fast shaper, broken between SUM and FB
xfast vdd 0 pa vth fast_sum fast_fb fast ib_fast fast_shaper
vinj_fast fast_sum fast_fb dc 0 ac 0
iinj_fast 0 fast_sum dc 0 ac 0

* fine DAC, broken between its two loop ports
xdac vdd 0 vth fine3 fine2 fine1 fine0 vt ib_dac dac_fb dac_sense fine_dac
vinj_dac dac_sense dac_fb dc 0 ac 0
iinj_dac 0 dac_sense dc 0 ac 0

xdisc vdd 0 fast vt le ib_disc discriminator

* zero_cross on FAST with TMODE high, its offset loop broken between AZO and
* AZI
xzc vdd 0 fast vth le tmode ib_zc zc_azo zc_azi trig zero_cross
vinj_zc zc_azo zc_azi dc 0 ac 0
iinj_zc 0 zc_azo dc 0 ac 0
ctrig trig 0 20f
