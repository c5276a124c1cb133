Loop gain of every feedback amplifier with its real load
* run: signoff sim signoff/channel.toml stability --corner tt
.include $ROOT/benches/sipm.spice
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

.control
set num_threads=1
foreach code 0 255
  foreach level 1 0
    let bit = 0
    while bit < 8
      let b = floor($code / 2^bit) - 2 * floor($code / 2^(bit + 1))
      alter et$&bit gain = $&b
      let bit = bit + 1
    end
    alter egain gain = $level
    alter @vinj_pa[acmag]=1
    alter @iinj_pa[acmag]=0
    ac dec 20 1 10g
    set file = loop_pa_{$code}_{$level}_v.txt
    wrdata $file v(pa) v(pa_fb)
    alter @vinj_pa[acmag]=0
    alter @iinj_pa[acmag]=1
    ac dec 20 1 10g
    set file = loop_pa_{$code}_{$level}_i.txt
    wrdata $file i(vinj_pa)
    alter @iinj_pa[acmag]=0
    alter @vinj_buf[acmag]=1
    alter @iinj_buf[acmag]=0
    ac dec 20 1 10g
    set file = loop_buf_{$code}_{$level}_v.txt
    wrdata $file v(buf) v(buf_in)
    alter @vinj_buf[acmag]=0
    alter @iinj_buf[acmag]=1
    ac dec 20 1 10g
    set file = loop_buf_{$code}_{$level}_i.txt
    wrdata $file i(vinj_buf)
    alter @iinj_buf[acmag]=0
    alter @vinj_fast[acmag]=1
    alter @iinj_fast[acmag]=0
    ac dec 20 1 10g
    set file = loop_fast_{$code}_{$level}_v.txt
    wrdata $file v(fast_sum) v(fast_fb)
    alter @vinj_fast[acmag]=0
    alter @iinj_fast[acmag]=1
    ac dec 20 1 10g
    set file = loop_fast_{$code}_{$level}_i.txt
    wrdata $file i(vinj_fast)
    alter @iinj_fast[acmag]=0
    alter @vinj_dac[acmag]=1
    alter @iinj_dac[acmag]=0
    ac dec 20 1 10g
    set file = loop_dac_{$code}_{$level}_v.txt
    wrdata $file v(dac_sense) v(dac_fb)
    alter @vinj_dac[acmag]=0
    alter @iinj_dac[acmag]=1
    ac dec 20 1 10g
    set file = loop_dac_{$code}_{$level}_i.txt
    wrdata $file i(vinj_dac)
    alter @iinj_dac[acmag]=0
    alter @vinj_ls[acmag]=1
    alter @iinj_ls[acmag]=0
    ac dec 20 1 10g
    set file = loop_ls_{$code}_{$level}_v.txt
    wrdata $file v(ls_drive) v(ls_gate)
    alter @vinj_ls[acmag]=0
    alter @iinj_ls[acmag]=1
    ac dec 20 1 10g
    set file = loop_ls_{$code}_{$level}_i.txt
    wrdata $file i(vinj_ls)
    alter @iinj_ls[acmag]=0
    alter @vinj_zc[acmag]=1
    alter @iinj_zc[acmag]=0
    ac dec 20 1 10g
    set file = loop_zc_{$code}_{$level}_v.txt
    wrdata $file v(zc_azo) v(zc_azi)
    alter @vinj_zc[acmag]=0
    alter @iinj_zc[acmag]=1
    ac dec 20 1 10g
    set file = loop_zc_{$code}_{$level}_i.txt
    wrdata $file i(vinj_zc)
    alter @iinj_zc[acmag]=0
    set p1 = 0
    set p0 = 1
    alter @vinj_sbuf[acmag]=1
    ac dec 20 1 10g
    set file = loop_sbuf_{$code}_{$level}_{$p1}{$p0}_v.txt
    wrdata $file v(slow_buf) v(slow_buf_fb)
    alter @vinj_sbuf[acmag]=0
    alter @iinj_sbuf[acmag]=1
    ac dec 20 1 10g
    set file = loop_sbuf_{$code}_{$level}_{$p1}{$p0}_i.txt
    wrdata $file i(vinj_sbuf)
    alter @iinj_sbuf[acmag]=0
    alter @vinj_slow[acmag]=1
    ac dec 20 1 10g
    set file = loop_slow_{$code}_{$level}_{$p1}{$p0}_v.txt
    wrdata $file v(slow) v(slow_fb)
    alter @vinj_slow[acmag]=0
    alter @iinj_slow[acmag]=1
    ac dec 20 1 10g
    set file = loop_slow_{$code}_{$level}_{$p1}{$p0}_i.txt
    wrdata $file i(vinj_slow)
    alter @iinj_slow[acmag]=0
  end
end

* the other PEAK settings at high gain, where the slow loops differ only
* through the Sallen-Key network
foreach code 0 255
  foreach setting 0 2 3
    let bit = 0
    while bit < 8
      let b = floor($code / 2^bit) - 2 * floor($code / 2^(bit + 1))
      alter et$&bit gain = $&b
      let bit = bit + 1
    end
    alter egain gain = 1
    let p1 = floor($setting / 2)
    let p0 = $setting - 2 * p1
    set p1 = $&p1
    set p0 = $&p0
    alter epeak1 gain = $p1
    alter epeak0 gain = $p0
    set level = 1
    alter @vinj_sbuf[acmag]=1
    ac dec 20 1 10g
    set file = loop_sbuf_{$code}_{$level}_{$p1}{$p0}_v.txt
    wrdata $file v(slow_buf) v(slow_buf_fb)
    alter @vinj_sbuf[acmag]=0
    alter @iinj_sbuf[acmag]=1
    ac dec 20 1 10g
    set file = loop_sbuf_{$code}_{$level}_{$p1}{$p0}_i.txt
    wrdata $file i(vinj_sbuf)
    alter @iinj_sbuf[acmag]=0
    alter @vinj_slow[acmag]=1
    ac dec 20 1 10g
    set file = loop_slow_{$code}_{$level}_{$p1}{$p0}_v.txt
    wrdata $file v(slow) v(slow_fb)
    alter @vinj_slow[acmag]=0
    alter @iinj_slow[acmag]=1
    ac dec 20 1 10g
    set file = loop_slow_{$code}_{$level}_{$p1}{$p0}_i.txt
    wrdata $file i(vinj_slow)
    alter @iinj_slow[acmag]=0
  end
end
.endc
.end
