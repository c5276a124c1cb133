Trigger latency in both modes and the peak-timed jitter at 1 pe
* run: signoff sim datasheet/datasheet.toml trigger --corner tt
.include $ROOT/spice/channel.spice
.include $ROOT/benches/sipm.spice
.include $ROOT/benches/fixture.spice
.param trim=128 vth=0.5 tmode_level=0
.option sparse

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

* 1 pe at 300 ns and 10 pe at 1.3 us
vfire fire 0 pwl(0 0 300n 0 300.5n 1 1.3u 1 1.3005u 11) ac 1

.control
set num_threads=1
save v(trig) v(fire) v(xfix.xchan.xzc.d) v(xfix.xchan.zc_az)

* each mode from its operating point
foreach level 0 1
  alterparam tmode_level = $level
  reset
  tran 0.1n 1.7u 0 0.2n
  set file = trigger_{$level}.txt
  wrdata $file v(fire) v(trig) v(xfix.xchan.xzc.d) v(xfix.xchan.zc_az)
end

* Take the noise at the comparator's input, the differentiated node D
* against AZI, with TMODE high and the channel at rest. The noise analysis
* runs only with every vector saved. Its spectrum is the plot before the
* integrated one, whatever their numbers after the transients.
save all
noise v(xfix.xchan.xzc.d, xfix.xchan.zc_az) vfire dec 20 1k 2g
setplot previous
wrdata trigger_noise.txt onoise_spectrum
.endc
.end
