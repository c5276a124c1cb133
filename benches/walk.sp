Trigger time walk in both modes, 1 and 10 pe at high gain
* run: signoff sim signoff/channel.toml walk --corner tt
.include $ROOT/spice/channel.spice
.include $ROOT/benches/sipm.spice
.include $ROOT/benches/fixture.spice
.param trim=128 vth=0.5 tmode_level=0

vsupply vdd 0 {vdd}
xfix vdd 0 fire gain pp_en fine3 fine2 fine1 fine0 slow trig tmode peak1 peak0 cal_en cal_in fixture
* modes: leading-edge or peak-timed trigger, 100 ns peaking, injector off
vtmode tmode 0 {tmode_level*vdd}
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

* 1 pe at 300 ns and 10 pe at 1.3 us. Nothing happens in the first 300 ns,
* which the post-processing takes as the rest window for active power.
vfire fire 0 pwl(0 0 300n 0 300.5n 1 1.3u 1 1.3005u 11)

.control
set num_threads=1
save v(trig) v(fire) v(vdd) i(vsupply)

* run each mode from its operating point
foreach level 0 1
  alterparam tmode_level = $level
  reset
  tran 0.1n 1.7u 0 0.2n
  set file = walk_{$level}.txt
  wrdata $file v(fire) v(trig) v(vdd) i(vsupply)
end
.endc
.end
