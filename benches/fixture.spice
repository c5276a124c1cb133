* Channel fixture

* The channel with its SiPM and anode filter, the trim code of the global
* parameter trim, VTH from a 0.5 V reference with 100 ohm, and the loads on
* SLOW (2 pF) and TRIG (20 fF). Control inputs come through 1 kohm. Trim bits
* follow VDD, so that they never lead a supply ramp. The parameter
* idark is a DC current through the SiPM (dark counts and background light),
* zero unless a bench sets it.
.subckt fixture VDD VSS FIRE GAIN_IN PP_EN_IN FINE3_IN FINE2_IN FINE1_IN FINE0_IN SLOW TRIG
+ TMODE_IN PEAK1_IN PEAK0_IN CAL_EN_IN CAL_IN idark=0
xchan VDD VSS in trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 gain pp_en vth
+ fine3 fine2 fine1 fine0 SLOW TRIG tmode peak1 peak0 cal_en cal_in channel
xsipm in anode FIRE sipm
xhv anode VSS sipm_bias
idark in anode {idark}

* trim code
et7 t7 VSS VDD VSS {floor(trim/128) - 2*floor(trim/256)}
et6 t6 VSS VDD VSS {floor(trim/64) - 2*floor(trim/128)}
et5 t5 VSS VDD VSS {floor(trim/32) - 2*floor(trim/64)}
et4 t4 VSS VDD VSS {floor(trim/16) - 2*floor(trim/32)}
et3 t3 VSS VDD VSS {floor(trim/8) - 2*floor(trim/16)}
et2 t2 VSS VDD VSS {floor(trim/4) - 2*floor(trim/8)}
et1 t1 VSS VDD VSS {floor(trim/2) - 2*floor(trim/4)}
et0 t0 VSS VDD VSS {trim - 2*floor(trim/2)}
rt7 t7 trim7 1k
rt6 t6 trim6 1k
rt5 t5 trim5 1k
rt4 t4 trim4 1k
rt3 t3 trim3 1k
rt2 t2 trim2 1k
rt1 t1 trim1 1k
rt0 t0 trim0 1k

* controls
rgain GAIN_IN gain 1k
rpp PP_EN_IN pp_en 1k
rf3 FINE3_IN fine3 1k
rf2 FINE2_IN fine2 1k
rf1 FINE1_IN fine1 1k
rf0 FINE0_IN fine0 1k
rtmode TMODE_IN tmode 1k
rpeak1 PEAK1_IN peak1 1k
rpeak0 PEAK0_IN peak0 1k
rcal_en CAL_EN_IN cal_en 1k

* injection step source
rcal_in CAL_IN cal_in 50

* threshold reference
vvth vth_source VSS {vth}
rvth vth_source vth 100

* loads
cslow SLOW VSS 2p
ctrig TRIG VSS 20f
.ends fixture

* CAL staircase for the SiPM: each CAL rising edge raises STAIR by 0.5 V,
* which is 0.5 pe at FIRE, for up to 63 strobes. The count is a synchronous
* binary counter whose bits switch at the same instant and convert with the
* same ramp, so FIRE never falls at a carry. A ripple counter's bits convert
* one after another and inject a charge doublet at each carry.
.subckt cal_charge CAL STAIR
acal [CAL] [strobe] cal_logic
.model cal_logic adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
ahigh high logic_one
.model logic_one d_pullup
alow low logic_zero
.model logic_zero d_pulldown

* toggle bit k when every lower bit is 1
acarry2 [count0 count1] carry2 carry
acarry3 [count0 count1 count2] carry3 carry
acarry4 [count0 count1 count2 count3] carry4 carry
acarry5 [count0 count1 count2 count3 count4] carry5 carry
.model carry d_and rise_delay=1p fall_delay=1p
abit0 high strobe low low count0 count0_bar bit
abit1 count0 strobe low low count1 count1_bar bit
abit2 carry2 strobe low low count2 count2_bar bit
abit3 carry3 strobe low low count3 count3_bar bit
abit4 carry4 strobe low low count4 count4_bar bit
abit5 carry5 strobe low low count5 count5_bar bit
.model bit d_tff clk_delay=1p set_delay=1p reset_delay=1p ic=0

acode [count0 count1 count2 count3 count4 count5] [level0 level1 level2 level3 level4 level5] bit_level
.model bit_level dac_bridge out_low=0 out_high=1 t_rise=0.5n t_fall=0.5n
bstair STAIR 0 v = 0.5 * (v(level0) + 2 * v(level1) + 4 * v(level2) + 8 * v(level3)
+ + 16 * v(level4) + 32 * v(level5))
.ends cal_charge
