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
* which is 0.5 pe at FIRE, for up to seven CAL strobes. The count is a
* thermometer code in a shift register, so that each strobe switches one
* stage alone. A binary counter's carries convert bit by bit and make FIRE
* fall before it rises, which injects a charge doublet.
.subckt cal_charge CAL STAIR
acal [CAL] [strobe] cal_logic
.model cal_logic adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
ahigh high logic_one
.model logic_one d_pullup
alow low logic_zero
.model logic_zero d_pulldown
astage1 high strobe low low stage1 stage1_bar stage
astage2 stage1 strobe low low stage2 stage2_bar stage
astage3 stage2 strobe low low stage3 stage3_bar stage
astage4 stage3 strobe low low stage4 stage4_bar stage
astage5 stage4 strobe low low stage5 stage5_bar stage
astage6 stage5 strobe low low stage6 stage6_bar stage
astage7 stage6 strobe low low stage7 stage7_bar stage
.model stage d_dff clk_delay=1p set_delay=1p reset_delay=1p ic=0
acode [stage1 stage2 stage3 stage4 stage5 stage6 stage7] [level1 level2 level3 level4 level5 level6 level7] stage_level
.model stage_level dac_bridge out_low=0 out_high=1 t_rise=0.5n t_fall=0.5n
bstair STAIR 0 v = 0.5 * (v(level1) + v(level2) + v(level3) + v(level4) + v(level5) + v(level6) + v(level7))
.ends cal_charge
