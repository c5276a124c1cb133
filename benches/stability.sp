Loop gain of every feedback amplifier with its real load
* run: signoff sim signoff/channel.toml stability --corner tt
.include $ROOT/benches/sipm.spice
.include $ROOT/benches/stability_loops.spice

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
.endc
.end
