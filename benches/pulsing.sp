Power pulsing: 10 us of standby, then 10 pe at 20, 30 and 50 us after enable
* run: signoff sim signoff/channel.toml pulsing --corner tt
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
efine3 fine3 0 vdd 0 1
efine2 fine2 0 vdd 0 1
efine1 fine1 0 vdd 0 1
efine0 fine0 0 vdd 0 1

* standby from 2 us to 12 us, with 2 ns edges
vpp pp_en 0 pwl(0 {vdd} 2u {vdd} 2.002u 0 12u 0 12.002u {vdd})

* 10 pe before standby for reference, then at 32, 42 and 62 us
vfire fire 0 pwl(0 0 1u 0 1.0005u 10 32u 10 32.0005u 20 42u 20 42.0005u 30 62u 30 62.0005u 40)

.control
set num_threads=1
save v(slow) v(xfix.in) i(vsupply)
foreach code 0 255
  alterparam trim = $code
  reset
  tran 1n 63u 0 20n
  set file = pulsing_{$code}.txt
  wrdata $file v(xfix.in) v(slow) i(vsupply)
end
.endc
.end
