Slow pulses of 1, 3 and 10 pe at high gain
* run: signoff sim datasheet/datasheet.toml pulses --corner tt --samples 0
.include $ROOT/spice/channel.spice
.include $ROOT/benches/sipm.spice
.include $ROOT/benches/fixture.spice
.param trim=128 vth=0.5 npe=1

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

* npe photoelectrons at 200 ns
vfire fire 0 pwl(0 0 200n 0 200.5n {npe})

.control
set num_threads=1
save v(slow)
foreach n 1 3 10
  alterparam npe = $n
  reset
  tran 0.5n 1u 0 2n
  set file = pulse_{$n}.txt
  wrdata $file v(slow)
end
.endc
.end
