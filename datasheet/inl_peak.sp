Low-gain linearity, 1 to 200 pe, in every PEAK setting at trim codes 0 and 255
* run: signoff sim datasheet/datasheet.toml inl_peak --corner tt
.include $ROOT/spice/channel.spice
.include $ROOT/benches/sipm.spice
.include $ROOT/benches/fixture.spice
.param trim=0 vth=0.5 npe=1 peak1_level=0 peak0_level=1

vsupply vdd 0 {vdd}
xfix vdd 0 fire gain pp_en fine3 fine2 fine1 fine0 slow trig tmode peak1 peak0 cal_en cal_in fixture
* modes: leading-edge trigger, PEAK from the parameters, injector off
vtmode tmode 0 0
epeak1 peak1 0 vdd 0 {peak1_level}
epeak0 peak0 0 vdd 0 {peak0_level}
vcal_en cal_en 0 0
vcal_in cal_in 0 1
egain gain 0 0 0 0
epp pp_en 0 vdd 0 1
efine3 fine3 0 vdd 0 1
efine2 fine2 0 vdd 0 1
efine1 fine1 0 vdd 0 1
efine0 fine0 0 vdd 0 1

* npe photoelectrons at 200 ns
vfire fire 0 pwl(0 0 200n 0 200.5n {npe})

* Each charge starts from the operating point, as on the inl bench.
.control
set num_threads=1
save v(slow)
foreach p1 0 1
  foreach p0 0 1
    alterparam peak1_level = $p1
    alterparam peak0_level = $p0
    foreach code 0 255
      alterparam trim = $code
      foreach n 1 2 5 10 20 50 100 200
        alterparam npe = $n
        reset
        tran 0.5n 1.5u 0 2n
        set file = inl_{$p1}{$p0}_{$code}_{$n}.txt
        wrdata $file v(slow)
      end
    end
  end
end
.endc
.end
