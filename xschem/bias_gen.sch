v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -560 -960 0 0 0.5 0.5 {}
C {devices/iopin.sym} -500 -860 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -820 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -780 0 0 {name=p3 lab=PP_EN}
C {devices/opin.sym} -460 -740 0 0 {name=p4 lab=IB_PA}
C {devices/opin.sym} -460 -700 0 0 {name=p5 lab=IB_BUF}
C {devices/opin.sym} -460 -660 0 0 {name=p6 lab=IB_SLOW}
C {devices/opin.sym} -460 -620 0 0 {name=p7 lab=IB_FAST}
C {devices/opin.sym} -460 -580 0 0 {name=p8 lab=IB_DISC}
C {devices/opin.sym} -460 -520 0 0 {name=p9 lab=IB_DAC}
C {devices/opin.sym} -460 -480 0 0 {name=p10 lab=IB_ZC}

T {Constant-gm core} -160 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -400 0 0 {name=MP1 L=2 W=1 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -400 0 0 {name=l1 lab=vp}
C {devices/lab_pin.sym} -80 -430 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -80 -400 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -80 -370 0 1 {name=l4 lab=vp}
T {five 0.5 uA units, long L for
output resistance in every mirror} -200 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MP2 L=2 W=1 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l5 lab=vp}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l8 lab=vn}
T {copy of MP1} 140 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -260 0 0 {name=MN2 L=2 W=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -260 0 0 {name=l9 lab=vn}
C {devices/lab_pin.sym} -80 -290 0 1 {name=l10 lab=vp}
C {devices/lab_pin.sym} -80 -260 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -80 -230 0 1 {name=l12 lab=degen}
T {K = 4 against MN1} -200 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -260 0 0 {name=MN1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l13 lab=vn}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l14 lab=vn}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l16 lab=VSS}
T {2.5 uA, moderate inversion} 140 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -80 -140 0 0 {name=RS W=0.35 L=27.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -80 -170 0 0 {name=l17 lab=degen}
C {devices/lab_pin.sym} -80 -110 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} -100 -140 0 0 {name=l19 lab=VSS}
T {27.5 kohm sets 2.5 uA a branch at tt} -60 -150 0 0 0.2 0.2 {}

T {Start-up} 400 -520 0 0 0.3 0.3 {}
T {The pull-up on kick is on whenever vn is low, so the zero-current state
always turns MSU on. Once the core runs, MSD holds kick at a few mV and MSU is off.
The pull-up then carries a bleed of 0.2 to 80 nA over corners, the only start-up current left.} 400 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -380 0 0 {name=MSW1 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -380 0 0 {name=l20 lab=vn}
C {devices/lab_pin.sym} 520 -410 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 520 -380 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l23 lab=weak}
C {sky130_fd_pr/pfet_01v8.sym} 500 -280 0 0 {name=MSW2 L=20 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -280 0 0 {name=l24 lab=vn}
C {devices/lab_pin.sym} 520 -310 0 1 {name=l25 lab=weak}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l27 lab=kick}
T {weak pull-up, two 20 um devices;
W 0.5 um because the ss model fails at W 0.42 um, L 20 um} 560 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -160 0 0 {name=MSD L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -160 0 0 {name=l28 lab=vn}
C {devices/lab_pin.sym} 520 -190 0 1 {name=l29 lab=kick}
C {devices/lab_pin.sym} 520 -160 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l31 lab=VSS}
T {copy of MN1, sinks 2.5 uA against the bleed} 560 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 -160 0 0 {name=MSU L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -160 0 0 {name=l32 lab=kick}
C {devices/lab_pin.sym} 780 -190 0 1 {name=l33 lab=vp}
C {devices/lab_pin.sym} 780 -160 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 780 -130 0 1 {name=l35 lab=VSS}
T {injector, pulls vp down} 800 -170 0 0 0.2 0.2 {}

T {Standby control} 400 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 140 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 140 0 0 {name=l36 lab=PP_EN}
C {devices/lab_pin.sym} 520 110 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 520 140 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 520 170 0 1 {name=l39 lab=standby}
C {sky130_fd_pr/nfet_01v8.sym} 500 240 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 240 0 0 {name=l40 lab=PP_EN}
C {devices/lab_pin.sym} 520 210 0 1 {name=l41 lab=standby}
C {devices/lab_pin.sym} 520 240 0 1 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 520 270 0 1 {name=l43 lab=VSS}
T {minimum inverter, drives six switch gates} 560 190 0 0 0.2 0.2 {}

T {Outputs} -160 40 0 0 0.3 0.3 {}
T {Zero-cross output} 840 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 140 0 0 {name=MPA L=2 W=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 140 0 0 {name=l44 lab=vp}
C {devices/lab_pin.sym} -80 110 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} -80 140 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} -80 170 0 1 {name=l47 lab=IB_PA}
T {1 uA, always on} -60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 280 0 0 {name=MPAS L=2 W=1 nf=1 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 280 0 0 {name=l48 lab=vp}
C {devices/lab_pin.sym} -80 250 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -80 280 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} -80 310 0 1 {name=l51 lab=pa_active}
T {8 uA more when active, 10 % under the first cut: the default-mode noise at ff_hot} -60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 400 0 0 {name=MSPA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 400 0 0 {name=l52 lab=standby}
C {devices/lab_pin.sym} -80 370 0 1 {name=l53 lab=pa_active}
C {devices/lab_pin.sym} -80 400 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} -80 430 0 1 {name=l55 lab=IB_PA}
T {switch, under 50 mV at 9 uA} -60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 140 0 0 {name=MPBUF L=2 W=1 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 140 0 0 {name=l56 lab=vp}
C {devices/lab_pin.sym} 120 110 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 120 140 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 120 170 0 1 {name=l59 lab=IB_BUF}
T {5 uA, always on} 140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 280 0 0 {name=MPOUT[3:0] L=2 W=1 nf=1 mult=10 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 280 0 0 {name=l60 lab=vp}
C {devices/lab_pin.sym} 120 250 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 120 280 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 120 310 0 1 {name=l63 lab=active[3:0]}
T {5 uA each, switched} 140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MSOUT[3:0] L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 400 0 0 {name=l64 lab=standby}
C {devices/lab_pin.sym} 120 370 0 1 {name=l65 lab=active[3:0]}
C {devices/lab_pin.sym} 120 400 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 120 430 0 1 {name=l67 lab=IB_SLOW,IB_FAST,IB_DISC,IB_DAC}
T {switches, off in standby} 140 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 140 0 0 {name=MPZC L=2 W=1 nf=1 mult=5 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 140 0 0 {name=l80 lab=vp}
C {devices/lab_pin.sym} 920 110 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 920 140 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 920 170 0 1 {name=l83 lab=zc_active}
T {2.5 uA for zero_cross, which cuts it again while TMODE is low} 940 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=MSZC L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 260 0 0 {name=l84 lab=standby}
C {devices/lab_pin.sym} 920 230 0 1 {name=l85 lab=zc_active}
C {devices/lab_pin.sym} 920 260 0 1 {name=l86 lab=VDD}
C {devices/lab_pin.sym} 920 290 0 1 {name=l87 lab=IB_ZC}
T {switch, off in standby} 940 250 0 0 0.2 0.2 {}

T {Bias lines across the channel, about 300 um each} -160 500 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} -100 580 0 0 {name=Cw_IB_PA gnd=VSS value=50f m=1}
C {devices/lab_pin.sym} -100 570 0 0 {name=l68 lab=IB_PA}
C {devices/parax_cap.sym} 0 580 0 0 {name=Cw_IB_BUF gnd=VSS value=50f m=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l70 lab=IB_BUF}
C {devices/parax_cap.sym} 100 580 0 0 {name=Cw_IB_SLOW gnd=VSS value=50f m=1}
C {devices/lab_pin.sym} 100 570 0 0 {name=l72 lab=IB_SLOW}
C {devices/parax_cap.sym} 200 580 0 0 {name=Cw_IB_FAST gnd=VSS value=50f m=1}
C {devices/lab_pin.sym} 200 570 0 0 {name=l74 lab=IB_FAST}
C {devices/parax_cap.sym} 300 580 0 0 {name=Cw_IB_DISC gnd=VSS value=50f m=1}
C {devices/lab_pin.sym} 300 570 0 0 {name=l76 lab=IB_DISC}
C {devices/parax_cap.sym} 400 580 0 0 {name=Cw_IB_DAC gnd=VSS value=50f m=1}
C {devices/lab_pin.sym} 400 570 0 0 {name=l78 lab=IB_DAC}
C {devices/parax_cap.sym} 500 580 0 0 {name=Cw_IB_ZC gnd=VSS value=50f m=1}
C {devices/lab_pin.sym} 500 570 0 0 {name=l88 lab=IB_ZC}
