Power-up to a settled input and a quiet trigger, then standby
* run: signoff sim datasheet/datasheet.toml power_up --corner tt --samples 0
.include $ROOT/spice/channel.spice
.include $ROOT/benches/sipm.spice
.include $ROOT/benches/fixture.spice
.param trim=128 vth=0.5

* supply ramp over 1 us; the enable follows the supply, then drops at 300 us
vsupply vdd 0 pwl(0 0 1u {vdd})
vmode mode 0 pwl(0 1 300u 1 300.002u 0)
epp pp_en 0 vol='v(vdd) * v(mode)'
xfix vdd 0 0 gain pp_en fine3 fine2 fine1 fine0 slow trig tmode peak1 peak0 cal_en cal_in fixture
* modes: leading-edge trigger, 100 ns peaking, injector off
vtmode tmode 0 0
vpeak1 peak1 0 0
epeak0 peak0 0 vdd 0 1
vcal_en cal_en 0 0
vcal_in cal_in 0 1
egain gain 0 vdd 0 1
efine3 fine3 0 vdd 0 1
vfine2 fine2 0 0
vfine1 fine1 0 0
vfine0 fine0 0 0

.option method=gear

.control
set num_threads=1
save v(xfix.in) v(trig) i(vsupply) v(vdd)
tran 20n 400u 0 50n
wrdata power_up.txt v(xfix.in) v(trig) i(vsupply)
.endc
.end
