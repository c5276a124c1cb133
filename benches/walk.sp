Fast-path time walk, 1 and 10 pe at high gain
.include $ROOT/spice/channel.spice
.include $ROOT/benches/sipm.spice
.include $ROOT/benches/fixture.spice
.param trim=128 vth=0.5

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

* fine code 8, near 0.5 pe
efine3 fine3 0 vdd 0 1
efine2 fine2 0 0 0 0
efine1 fine1 0 0 0 0
efine0 fine0 0 0 0 0

* 1 pe at 200 ns and 10 pe at 2.2 us
vfire fire 0 pwl(0 0 200n 0 200.5n 1 2.2u 1 2.2005u 11)

.control
set num_threads=1
save v(trig) v(fire)
tran 0.2n 2.6u 0 0.5n
wrdata walk.txt v(fire) v(trig)
.endc
.end
