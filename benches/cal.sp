Calibration injection at trim codes 0 and 255
* run: signoff sim signoff/channel.toml cal --corner tt
.include $ROOT/spice/channel.spice
.include $ROOT/benches/sipm.spice
.include $ROOT/benches/fixture.spice
.param trim=0 vth=0.5 fall=0.04406

vsupply vdd 0 {vdd}
xfix vdd 0 fire gain pp_en fine3 fine2 fine1 fine0 slow trig tmode peak1 peak0 cal_en cal_in fixture
* modes: leading-edge trigger, 100 ns peaking; high gain, fine code 8
vtmode tmode 0 0
vpeak1 peak1 0 0
epeak0 peak0 0 vdd 0 1
egain gain 0 vdd 0 1
epp pp_en 0 vdd 0 1
efine3 fine3 0 vdd 0 1
vfine2 fine2 0 0
vfine1 fine1 0 0
vfine0 fine0 0 0

* one SiPM photoelectron at 200 ns
vfire fire 0 pwl(0 0 200n 0 200.5n 1)

* Injector enabled from 1.2 to 3.2 us with a 1 pe fall of CAL_IN at 2.2 us.
* CAL_IN returns at 4.2 us, while the injector is disabled.
vcal_en enable 0 pwl(0 0 1.2u 0 1.202u 1 3.2u 1 3.202u 0)
ecal_en cal_en 0 enable 0 {vdd}
vcal_in cal_in 0 pwl(0 1 2.2u 1 2.2005u {1 - fall} 4.2u {1 - fall} 4.2005u 1)

* Leakage into IN: a second, disabled injector held at the channel's own IN
* and trim buffer levels, with its IN current measured
ein_copy in_copy 0 xfix.in 0 1
vleak in_copy in_probe 0
ebuf_copy buf_copy 0 xfix.xchan.buf 0 1
vprobe_cal probe_cal 0 1
xprobe vdd 0 in_probe buf_copy 0 probe_cal cal_inject

.control
set num_threads=1
save v(slow) v(trig) i(vcal_in) i(vleak) v(xfix.xchan.xcal.gs) v(xfix.xchan.xcal.gh)
foreach code 0 255
  alterparam trim = $code
  reset
  tran 0.5n 5u 0 2n
  set file = cal_{$code}.txt
  wrdata $file v(slow) v(trig) i(vcal_in) i(vleak) v(xfix.xchan.xcal.gs) v(xfix.xchan.xcal.gh)
end
.endc
.end
