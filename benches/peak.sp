Slow peaking time, gain, noise and baseline in every PEAK setting
* run: signoff sim signoff/channel.toml peak --corner tt
.include $ROOT/spice/channel.spice
.include $ROOT/benches/sipm.spice
.include $ROOT/benches/fixture.spice
.param trim=0 vth=0.5 peak1_level=0 peak0_level=1
.option sparse

vsupply vdd 0 {vdd}
xfix vdd 0 fire gain pp_en fine3 fine2 fine1 fine0 slow trig tmode peak1 peak0 cal_en cal_in fixture
* modes: leading-edge trigger, injector off, PEAK from the parameters
vtmode tmode 0 0
epeak1 peak1 0 vdd 0 {peak1_level}
epeak0 peak0 0 vdd 0 {peak0_level}
vcal_en cal_en 0 0
vcal_in cal_in 0 1
egain gain 0 vdd 0 1
epp pp_en 0 vdd 0 1
efine3 fine3 0 vdd 0 1
efine2 fine2 0 vdd 0 1
efine1 fine1 0 vdd 0 1
efine0 fine0 0 vdd 0 1

* one photoelectron at 200 ns for the signal
vfire fire 0 pwl(0 0 200n 0 200.5n 1) ac 1

* Each setting and trim code starts from its own operating point. The 200 ns
* setting peaks up to 250 ns after the charge at ss_cold, so the record runs
* to 700 ns.
.control
set num_threads=1
save v(slow)
foreach p1 0 1
  foreach p0 0 1
    alterparam peak1_level = $p1
    alterparam peak0_level = $p0
    foreach code 0 255
      alterparam trim = $code
      reset
      tran 0.5n 700n 0 1n
      set file = pulse_{$p1}{$p0}_{$code}.txt
      wrdata $file v(slow)
      noise v(slow) vfire dec 20 1k 1g
      setplot noise1
      set file = noise_{$p1}{$p0}_{$code}.txt
      wrdata $file onoise_spectrum
      destroy all
    end
  end
end
.endc
.end
