High-gain range at trim codes 0 and 255
* run: signoff sim datasheet/datasheet.toml hg_range --corner tt --samples 0
.include $ROOT/spice/channel.spice
.include $ROOT/benches/sipm.spice
.include $ROOT/benches/fixture.spice
.param trim=0 vth=0.5 npe=1

vsupply vdd 0 {vdd}
xfix vdd 0 fire gain pp_en fine3 fine2 fine1 fine0 slow trig tmode peak1 peak0 cal_en cal_in fixture
* modes: leading-edge trigger, 100 ns peaking, injector off
vtmode tmode 0 0
vpeak1 peak1 0 0
epeak0 peak0 0 vdd 0 1
vcal_en cal_en 0 0
vcal_in cal_in 0 1
egain gain 0 vdd 0 1
epp pp_en 0 vdd 0 1
efine3 fine3 0 vdd 0 1
efine2 fine2 0 vdd 0 1
efine1 fine1 0 vdd 0 1
efine0 fine0 0 vdd 0 1

* npe photoelectrons at 200 ns
vfire fire 0 pwl(0 0 200n 0 200.5n {npe})

* Each charge starts from the operating point.
.control
set num_threads=1
save v(slow) v(xfix.xchan.pa)
foreach code 0 255
  alterparam trim = $code
  foreach n 1 2 5 10 15 20 25 30 40 50 60 80 100
    alterparam npe = $n
    reset
    tran 0.5n 900n 0 2n
    set file = range_{$code}_{$n}.txt
    wrdata $file v(slow) v(xfix.xchan.pa)
  end
end
.endc
.end
