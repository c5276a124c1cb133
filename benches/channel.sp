Channel at high gain: start-up, threshold search, then 1, 3 and 10 pe
* run: make channel, or signoff sim signoff/channel.toml channel --corner tt
.include $ROOT/spice/channel.spice
.include $ROOT/benches/sipm.spice
.include $ROOT/benches/fixture.spice
.param trim=128 vth=0.5 settled=0

* supply ramp, or a supply that is on from the start when settled=1, and fixture
vsupply vdd 0 pwl(0 {settled * vdd} 1u {vdd})
xfix vdd 0 fire gain pp_en fine3 fine2 fine1 fine0 slow trig tmode peak1 peak0 cal_en cal_in fixture
* modes: leading-edge trigger, 100 ns peaking, injector off
vtmode tmode 0 0
vpeak1 peak1 0 0
epeak0 peak0 0 vdd 0 1
vcal_en cal_en 0 0
vcal_in cal_in 0 1
egain gain 0 vdd 0 1
epp pp_en 0 vdd 0 1

* Search logic in d_cosim, clocked at 40 MHz from 18.5 us. The search
* starts at 20 us, once the preamplifier bias and REF have settled.
vclk clk 0 pulse(0 {vdd} 18.5u 1n 1n 11.5n 25n)
vrst rst_n 0 pwl(0 0 19u 0 19.001u {vdd})
vstart start 0 pwl(0 0 20u 0 20.001u {vdd} 20.1u {vdd} 20.101u 0)
ain [clk rst_n start trig] [d_clk d_rst_n d_start d_trig] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
asearch [d_clk d_rst_n d_start d_trig] [d_fine3 d_fine2 d_fine1 d_fine0 d_cal d_done] search
.model search d_cosim simulation="$ROOT/build/rtl/thr_search_cosim.so"
aout [d_fine3 d_fine2 d_fine1 d_fine0 d_cal d_done] [fine3 fine2 fine1 fine0 cal done] to_supply
.model to_supply dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n

* CAL fires 0.5 pe. Then 1, 3 and 10 pe come 2, 4 and 6 us after DONE, and
* the run stops 7.5 us after DONE, because the search's length follows the
* codes it tries.
xcal cal cal_stair cal_charge
apulse1 d_done d_pulse1 after_2us
apulse2 d_done d_pulse2 after_4us
apulse3 d_done d_pulse3 after_6us
afinish d_done d_finish after_7u5s
.model after_2us d_buffer rise_delay=2u fall_delay=1p
.model after_4us d_buffer rise_delay=4u fall_delay=1p
.model after_6us d_buffer rise_delay=6u fall_delay=1p
.model after_7u5s d_buffer rise_delay=7.5u fall_delay=1p
apulses [d_pulse1 d_pulse2 d_pulse3 d_finish] [pulse1 pulse2 pulse3 finish] to_step
.model to_step dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=0.5n t_fall=0.5n
bfire fire 0 v = v(cal_stair) + v(pulse1) + 3 * v(pulse2) + 10 * v(pulse3)

.control
set num_threads=1
save v(slow) v(trig) v(done) i(vsupply) v(vdd) v(fine3) v(fine2) v(fine1) v(fine0) v(xfix.xchan.fast) v(finish)
stop when v(finish) > 0.5
tran 5n 60u 0 10n
delete all
let power = -v(vdd) * i(vsupply)
wrdata channel.txt v(slow) v(trig) v(done) power v(fine3) v(fine2) v(fine1) v(fine0) v(xfix.xchan.fast)

* Take active power on the settled channel: with the supply on from the
* start, the run begins at the operating point, where REF and IN have
* reached their final levels, which the ramped run reaches only after about
* 140 us. The logic stays in reset (FINE 8) and no charge arrives.
destroy all
alterparam settled = 1
reset
save i(vsupply) v(vdd)
tran 5n 3u 0 10n
let power = -v(vdd) * i(vsupply)
wrdata settled.txt power
.endc
.end
