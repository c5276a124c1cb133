Slow-path noise by source, high gain, trim code 0
* run: signoff sim datasheet/datasheet.toml noise_sources --corner tt --samples 0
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
vfire fire 0 dc 0 ac 1

* Keep every device's integrated share in the plot noise2, which needs
* every vector saved.
.control
set num_threads=1
save all
noise v(slow) vfire dec 20 1k 1g 1
setplot noise2
print all > noise_sources.txt
.endc
.end
