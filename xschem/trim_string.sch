v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim string} -560 -960 0 0 0.5 0.5 {}
T {Code 0 selects the lowest tap t[0]. Units, switches and inverters are vectored instances,
so each is its own device with its own mismatch draw (never use mult here).} -560 -900 0 0 0.25 0.25 {}
C {devices/iopin.sym} -500 -760 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -720 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -680 0 0 {name=p3 lab=TRIM7}
C {devices/ipin.sym} -500 -640 0 0 {name=p4 lab=TRIM6}
C {devices/ipin.sym} -500 -600 0 0 {name=p5 lab=TRIM5}
C {devices/ipin.sym} -500 -560 0 0 {name=p6 lab=TRIM4}
C {devices/ipin.sym} -500 -520 0 0 {name=p7 lab=TRIM3}
C {devices/ipin.sym} -500 -480 0 0 {name=p8 lab=TRIM2}
C {devices/ipin.sym} -500 -440 0 0 {name=p9 lab=TRIM1}
C {devices/ipin.sym} -500 -400 0 0 {name=p10 lab=TRIM0}
C {devices/opin.sym} -460 -340 0 0 {name=p11 lab=TAP}

T {Bit drivers} -160 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -700 0 0 {name=MPn[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -700 0 0 {name=l1 lab=TRIM7,TRIM6,TRIM5,TRIM4,TRIM3,TRIM2,TRIM1,TRIM0}
C {devices/lab_pin.sym} -80 -730 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -80 -700 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} -80 -670 0 1 {name=l4 lab=bn[7:0]}
C {sky130_fd_pr/nfet_01v8.sym} -100 -600 0 0 {name=MNn[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -600 0 0 {name=l5 lab=TRIM7,TRIM6,TRIM5,TRIM4,TRIM3,TRIM2,TRIM1,TRIM0}
C {devices/lab_pin.sym} -80 -630 0 1 {name=l6 lab=bn[7:0]}
C {devices/lab_pin.sym} -80 -600 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -80 -570 0 1 {name=l8 lab=VSS}
T {complement, minimum inverter,
load at most 128 switch gates} 0 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -700 0 0 {name=MPt[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l9 lab=bn[7:0]}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l12 lab=bt[7:0]}
C {sky130_fd_pr/nfet_01v8.sym} 200 -600 0 0 {name=MNt[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l13 lab=bn[7:0]}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l14 lab=bt[7:0]}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l16 lab=VSS}
T {buffered true, same size so
both phases switch together} 300 -660 0 0 0.2 0.2 {}

T {Resistor string} -160 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} -100 -300 0 0 {name=Rtop W=1.41 L=3270 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 -330 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -100 -270 0 0 {name=l18 lab=t[256]}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l19 lab=VSS}
T {754 kohm, puts t[256] at 0.371 VDD. Ends at the units' width, so that
poly width moves ends and units alike and the span fraction holds at every corner} -60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 -160 0 0 {name=Ru[255:0] W=1.41 L=4.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 -190 0 0 {name=l20 lab=t[256:1]}
C {devices/lab_pin.sym} -100 -130 0 0 {name=l21 lab=t[255:0]}
C {devices/lab_pin.sym} -120 -160 0 0 {name=l22 lab=VSS}
T {1.38 kohm unit, 2.04 mV LSB at 1.47 uA,
wide body and three contact rows for matching} -60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 -20 0 0 {name=Rbot W=1.41 L=390 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -100 -50 0 0 {name=l23 lab=t[0]}
C {devices/lab_pin.sym} -100 10 0 0 {name=l24 lab=VSS}
C {devices/lab_pin.sym} -120 -20 0 0 {name=l25 lab=VSS}
T {90 kohm, puts t[0] at 0.075 VDD, units' width} -60 -30 0 0 0.2 0.2 {}

T {Switch tree, level k decoded by bit k-1} 600 -400 0 0 0.3 0.3 {}
T {W 0.84 um: eight in series give 23 kohm at tt and 52 kohm at ss_cold with the tap at 0.6 V,
a sixth or less of the string's own 280 to 310 kohm there} 600 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MS1L[127:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l26 lab=t[254:0:2]}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l27 lab=bn[0]}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l29 lab=n1[127:0]}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=MS1H[127:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l30 lab=t[255:1:2]}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l31 lab=bt[0]}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l33 lab=n1[127:0]}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MS2L[63:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l34 lab=n1[126:0:2]}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l35 lab=bn[1]}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l37 lab=n2[63:0]}
C {sky130_fd_pr/nfet_01v8.sym} 800 -60 0 0 {name=MS2H[63:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l38 lab=n1[127:1:2]}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l39 lab=bt[1]}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l41 lab=n2[63:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MS3L[31:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l42 lab=n2[62:0:2]}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l43 lab=bn[2]}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l45 lab=n3[31:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -60 0 0 {name=MS3H[31:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l46 lab=n2[63:1:2]}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l47 lab=bt[2]}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l49 lab=n3[31:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MS4L[15:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l50 lab=n3[30:0:2]}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l51 lab=bn[3]}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l53 lab=n4[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -60 0 0 {name=MS4H[15:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l54 lab=n3[31:1:2]}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l55 lab=bt[3]}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l57 lab=n4[15:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=MS5L[7:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l58 lab=n4[14:0:2]}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l59 lab=bn[4]}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l61 lab=n5[7:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -60 0 0 {name=MS5H[7:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l62 lab=n4[15:1:2]}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l63 lab=bt[4]}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l65 lab=n5[7:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MS6L[3:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l66 lab=n5[6:0:2]}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l67 lab=bn[5]}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l69 lab=n6[3:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -60 0 0 {name=MS6H[3:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -90 0 1 {name=l70 lab=n5[7:1:2]}
C {devices/lab_pin.sym} 1580 -60 0 0 {name=l71 lab=bt[5]}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l73 lab=n6[3:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MS7L[1:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l74 lab=n6[2:0:2]}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l75 lab=bn[6]}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l77 lab=n7[1:0]}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -60 0 0 {name=MS7H[1:0] L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -90 0 1 {name=l78 lab=n6[3:1:2]}
C {devices/lab_pin.sym} 1780 -60 0 0 {name=l79 lab=bt[6]}
C {devices/lab_pin.sym} 1820 -60 0 1 {name=l80 lab=VSS}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l81 lab=n7[1:0]}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -200 0 0 {name=MS8L L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l82 lab=n7[0]}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l83 lab=bn[7]}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l84 lab=VSS}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l85 lab=TAP}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -60 0 0 {name=MS8H L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -90 0 1 {name=l86 lab=n7[1]}
C {devices/lab_pin.sym} 1980 -60 0 0 {name=l87 lab=bt[7]}
C {devices/lab_pin.sym} 2020 -60 0 1 {name=l88 lab=VSS}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l89 lab=TAP}
C {devices/parax_cap.sym} 2200 -120 0 0 {name=Cw_TAP gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 2200 -130 0 0 {name=l90 lab=TAP}
T {TAP route to the buffer, about 100 um} 2240 -110 0 0 0.2 0.2 {}
