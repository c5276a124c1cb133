Slow-shaper loops in the 50, 150 and 200 ns PEAK settings
* run: signoff sim signoff/channel.toml stability_peak --corner tt
.include $ROOT/benches/sipm.spice
.include $ROOT/benches/stability_loops.spice

.control
set num_threads=1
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
