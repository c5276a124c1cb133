Slow-path noise at high gain, trim chain included
* run: signoff sim signoff/channel.toml noise --corner tt
.include $ROOT/spice/channel.spice
.include $ROOT/benches/sipm.spice
.include $ROOT/benches/fixture.spice
.param trim=0 vth=0.5
.option sparse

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

* one photoelectron at 200 ns for the signal
vfire fire 0 pwl(0 0 200n 0 200.5n 1) ac 1

* a lone res_high_po, to show that the poly resistors make noise
xrtest rtest 0 0 sky130_fd_pr__res_high_po w=1 l=50
itest 0 rtest dc 1u ac 1

.control
set num_threads=1
save v(slow) v(rtest)
foreach code 0 255
  alterparam trim = $code
  reset
  tran 0.5n 800n 0 1n
  set file = signal_{$code}.txt
  wrdata $file v(slow)
  noise v(slow) vfire dec 20 1k 1g
  setplot noise1
  set file = noise_{$code}.txt
  wrdata $file onoise_spectrum
  destroy all
end
op
print v(rtest)
noise v(rtest) itest dec 5 1k 10k
setplot noise1
wrdata resistor.txt onoise_spectrum
.endc
.end
