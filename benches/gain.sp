High-gain conversion gain at trim codes 0 and 255
* run: signoff sim signoff/channel.toml gain --corner tt
.include $ROOT/spice/channel.spice
.include $ROOT/benches/sipm.spice
.include $ROOT/benches/fixture.spice
.param trim=0 vth=0.5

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

* one photoelectron at 200 ns
vfire fire 0 pwl(0 0 200n 0 200.5n 1)

.control
set num_threads=1
save v(slow) v(xfix.xchan.pa)
foreach code 0 255
  alterparam trim = $code
  reset
  tran 0.5n 800n 0 1n
  set file = gain_{$code}.txt
  wrdata $file v(slow) v(xfix.xchan.pa)
end
.endc
.end
