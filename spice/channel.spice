* SiPM readout channel

.subckt channel VDD VSS IN TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ GAIN PP_EN VTH FINE3 FINE2 FINE1 FINE0 SLOW TRIG TMODE PEAK1 PEAK0 CAL_EN CAL_IN

* bias
xbias VDD VSS PP_EN ib_pa ib_buf ib_slow ib_fast ib_disc ib_dac ib_zc bias_gen

* trim DAC: the buffer's loop closes through net buf
xstring VDD VSS TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 tap trim_string
xbuffer VDD VSS tap buf buf ib_buf trim_buffer
xfilter buf ref VSS trim_filter

* charge preamplifier: its loop closes through net pa, the level shift's through ls_loop
xota VDD VSS ref IN pa ib_pa preamp_ota
xfeedback VDD VSS pa IN GAIN ls_loop ls_loop preamp_feedback

* shapers: the slow shaper's loops close through nets slow_buf and SLOW, the
* fast shaper's through fast_sum
xslow VDD VSS pa VTH GAIN PEAK1 PEAK0 slow_buf slow_buf SLOW SLOW ib_slow slow_shaper
xfast VDD VSS pa VTH fast_sum fast_sum fast ib_fast fast_shaper

* threshold and discriminator: the fine DAC loop closes through net dac_loop
xdac VDD VSS VTH FINE3 FINE2 FINE1 FINE0 vt ib_dac dac_loop dac_loop fine_dac
xdisc VDD VSS fast vt le ib_disc discriminator

* trigger, LE or in TMODE the crossing that LE armed: its offset loop closes
* through net zc_az
xzc VDD VSS fast VTH le TMODE ib_zc zc_az zc_az TRIG zero_cross

* calibration injection: held at the trim buffer's output while disabled
xcal VDD VSS IN buf CAL_EN CAL_IN cal_inject

.ends channel
