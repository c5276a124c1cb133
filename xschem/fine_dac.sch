v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fine threshold DAC} -400 -560 0 0 0.6 0.6 {}
T {SENSE must be wired to FB at the level above. VT = VTH + (code + 1) x VTH x RL / RREF, about 2.25 mV a step.} -400 -500 0 0 0.25 0.25 {}
C {devices/iopin.sym} -380 -420 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -380 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -380 -340 0 0 {name=p3 lab=VTH}
C {devices/ipin.sym} -380 -300 0 0 {name=p4 lab=FINE3}
C {devices/ipin.sym} -380 -260 0 0 {name=p5 lab=FINE2}
C {devices/ipin.sym} -380 -220 0 0 {name=p6 lab=FINE1}
C {devices/ipin.sym} -380 -180 0 0 {name=p7 lab=FINE0}
C {devices/opin.sym} -380 -140 0 0 {name=p8 lab=VT}
C {devices/ipin.sym} -380 -100 0 0 {name=p9 lab=IB}
C {devices/ipin.sym} -380 -60 0 0 {name=p10 lab=FB}
C {devices/opin.sym} -380 -20 0 0 {name=p11 lab=SENSE}

T {bias} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MB1 L=4 W=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l2 lab=IB}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
T {IB sink, 5 uA} 40 -290 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MB2 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l5 lab=IB}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l6 lab=PB}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=VSS}
T {MB1 / 5, 1 uA} 40 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=MB3 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l9 lab=PB}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l11 lab=PB}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l12 lab=VDD}
T {PMOS reference, 1 uA} 440 -290 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=MT L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l13 lab=PB}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l16 lab=VDD}
T {tail 1 uA, low gm keeps the loop slow} 440 -90 0 0 0.2 0.2 {}

T {symmetrical OTA, FB inverting} 800 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M1 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l17 lab=FB}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l18 lab=TAIL}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l19 lab=D1}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l20 lab=VDD}
T {LVT pair in weak inversion at 0.5 uA} 840 -290 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=M2 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l21 lab=VTH}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l22 lab=TAIL}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l23 lab=D2}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l24 lab=VDD}
T {matched to M1} 1240 -290 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MN1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l25 lab=D1}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l26 lab=D1}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l28 lab=VSS}
T {diode load, long for matching} 840 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=MN2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l29 lab=D2}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l30 lab=D2}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l32 lab=VSS}
T {matched to MN1} 1240 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MN3 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 100 0 0 {name=l33 lab=D1}
C {devices/lab_pin.sym} 820 70 0 1 {name=l34 lab=D3}
C {devices/lab_pin.sym} 820 130 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 820 100 0 1 {name=l36 lab=VSS}
T {1:1 copy of MN1} 840 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MN4 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l37 lab=D2}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l38 lab=DRV}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l40 lab=VSS}
T {1:1 copy of MN2, output sink} 1240 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=MP1 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l41 lab=D3}
C {devices/lab_pin.sym} 820 270 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 820 330 0 1 {name=l43 lab=D3}
C {devices/lab_pin.sym} 820 300 0 1 {name=l44 lab=VDD}
T {PMOS diode} 840 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MP2 L=4 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l45 lab=D3}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l47 lab=DRV}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l48 lab=VDD}
T {output source, DRV swings to 1.3 V} 1240 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 500 0 0 {name=CC model=cap_mim_m3_1 W=31 L=31 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l49 lab=DRV}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l50 lab=VSS}
T {2 pF dominant pole, crossover near 0.4 MHz} 1220 500 0 0 0.2 0.2 {}

T {voltage to current} 1600 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -300 0 0 {name=MF L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -300 0 0 {name=l51 lab=DRV}
C {devices/lab_pin.sym} 1620 -330 0 1 {name=l52 lab=PG}
C {devices/lab_pin.sym} 1620 -270 0 1 {name=l53 lab=SENSE}
C {devices/lab_pin.sym} 1620 -300 0 1 {name=l54 lab=VSS}
T {follower, its 1/gm hides the RREF pole from the loop} 1640 -290 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1600 -100 0 0 {name=RREF W=1.41 L=2173 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -130 0 0 {name=l55 lab=SENSE}
C {devices/lab_pin.sym} 1600 -70 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l57 lab=VSS}
T {500k, 1 uA unit at VTH = 0.5 V, same width as RL} 1620 -100 0 0 0.2 0.2 {}

C {devices/parax_cap.sym} 1600 80 0 0 {name=Cw_sense gnd=VSS value=0.1p m=1}
C {devices/lab_pin.sym} 1600 70 0 0 {name=l58 lab=SENSE}
T {wire estimate, SENSE leaves the cell for FB} 1620 100 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 -300 0 0 {name=MPD L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l60 lab=PG}
C {devices/lab_pin.sym} 2020 -330 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 2020 -270 0 1 {name=l62 lab=PG}
C {devices/lab_pin.sym} 2020 -300 0 1 {name=l63 lab=VDD}
T {mirror diode, same as each unit} 2040 -290 0 0 0.2 0.2 {}

T {unit current sources, one instance each for independent mismatch} 0 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MU0 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=l64 lab=PG}
C {devices/lab_pin.sym} 20 770 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 20 830 0 1 {name=l66 lab=CELLA}
C {devices/lab_pin.sym} 20 800 0 1 {name=l67 lab=VDD}
T {always on, 1 uA, 32 um2 for about 1.5 % sigma} 40 810 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=MU1 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 800 0 0 {name=l68 lab=PG}
C {devices/lab_pin.sym} 420 770 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 420 830 0 1 {name=l70 lab=CELL0}
C {devices/lab_pin.sym} 420 800 0 1 {name=l71 lab=VDD}
T {bit 0} 440 810 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MU2 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 800 0 0 {name=l72 lab=PG}
C {devices/lab_pin.sym} 820 770 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 820 830 0 1 {name=l74 lab=CELL1}
C {devices/lab_pin.sym} 820 800 0 1 {name=l75 lab=VDD}
T {bit 1} 840 810 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MU3 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l76 lab=PG}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l78 lab=CELL1}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l79 lab=VDD}
T {bit 1} 1240 810 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 800 0 0 {name=MU4 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l80 lab=PG}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l82 lab=CELL2}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l83 lab=VDD}
T {bit 2} 1640 810 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 800 0 0 {name=MU5 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l84 lab=PG}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l86 lab=CELL2}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l87 lab=VDD}
T {bit 2} 2040 810 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 800 0 0 {name=MU6 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l88 lab=PG}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l90 lab=CELL2}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l91 lab=VDD}
T {bit 2} 2440 810 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 800 0 0 {name=MU7 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l92 lab=PG}
C {devices/lab_pin.sym} 2820 770 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l94 lab=CELL2}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l95 lab=VDD}
T {bit 2} 2840 810 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=MU8 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l96 lab=PG}
C {devices/lab_pin.sym} 20 970 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l98 lab=CELL3}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l99 lab=VDD}
T {bit 3} 40 1010 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=MU9 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l100 lab=PG}
C {devices/lab_pin.sym} 420 970 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l102 lab=CELL3}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l103 lab=VDD}
T {bit 3} 440 1010 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1000 0 0 {name=MU10 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l104 lab=PG}
C {devices/lab_pin.sym} 820 970 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l106 lab=CELL3}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l107 lab=VDD}
T {bit 3} 840 1010 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=MU11 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l108 lab=PG}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l110 lab=CELL3}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l111 lab=VDD}
T {bit 3} 1240 1010 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1000 0 0 {name=MU12 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l112 lab=PG}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l114 lab=CELL3}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l115 lab=VDD}
T {bit 3} 1640 1010 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1000 0 0 {name=MU13 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 1000 0 0 {name=l116 lab=PG}
C {devices/lab_pin.sym} 2020 970 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 2020 1030 0 1 {name=l118 lab=CELL3}
C {devices/lab_pin.sym} 2020 1000 0 1 {name=l119 lab=VDD}
T {bit 3} 2040 1010 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1000 0 0 {name=MU14 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 1000 0 0 {name=l120 lab=PG}
C {devices/lab_pin.sym} 2420 970 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 2420 1030 0 1 {name=l122 lab=CELL3}
C {devices/lab_pin.sym} 2420 1000 0 1 {name=l123 lab=VDD}
T {bit 3} 2440 1010 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 1000 0 0 {name=MU15 L=4 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l124 lab=PG}
C {devices/lab_pin.sym} 2820 970 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 2820 1030 0 1 {name=l126 lab=CELL3}
C {devices/lab_pin.sym} 2820 1000 0 1 {name=l127 lab=VDD}
T {bit 3} 2840 1010 0 0 0.2 0.2 {}

T {steering switches, the off side dumps to VSS so every unit always conducts} 0 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MSA L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l128 lab=VSS}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l129 lab=CELLA}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l130 lab=VT}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l131 lab=VDD}
T {always closed, matches the drop of the others} 40 1310 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1300 0 0 {name=MS0 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l132 lab=FINE0_B}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l133 lab=CELL0}
C {devices/lab_pin.sym} 420 1330 0 1 {name=l134 lab=VT}
C {devices/lab_pin.sym} 420 1300 0 1 {name=l135 lab=VDD}
T {1 unit} 440 1310 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=MD0 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l136 lab=FINE0}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l137 lab=CELL0}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l139 lab=VDD}
T {dump, same size} 440 1510 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1300 0 0 {name=MS1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 1300 0 0 {name=l140 lab=FINE1_B}
C {devices/lab_pin.sym} 820 1270 0 1 {name=l141 lab=CELL1}
C {devices/lab_pin.sym} 820 1330 0 1 {name=l142 lab=VT}
C {devices/lab_pin.sym} 820 1300 0 1 {name=l143 lab=VDD}
T {2 units} 840 1310 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1500 0 0 {name=MD1 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l144 lab=FINE1}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l145 lab=CELL1}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l147 lab=VDD}
T {dump, same size} 840 1510 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1300 0 0 {name=MS2 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l148 lab=FINE2_B}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l149 lab=CELL2}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l150 lab=VT}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l151 lab=VDD}
T {4 units} 1240 1310 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1500 0 0 {name=MD2 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l152 lab=FINE2}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l153 lab=CELL2}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l155 lab=VDD}
T {dump, same size} 1240 1510 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1300 0 0 {name=MS3 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 1300 0 0 {name=l156 lab=FINE3_B}
C {devices/lab_pin.sym} 1620 1270 0 1 {name=l157 lab=CELL3}
C {devices/lab_pin.sym} 1620 1330 0 1 {name=l158 lab=VT}
C {devices/lab_pin.sym} 1620 1300 0 1 {name=l159 lab=VDD}
T {8 units} 1640 1310 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1500 0 0 {name=MD3 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l160 lab=FINE3}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l161 lab=CELL3}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l163 lab=VDD}
T {dump, same size} 1640 1510 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 2000 1400 0 0 {name=RL W=1.41 L=8.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1370 0 0 {name=l164 lab=VT}
C {devices/lab_pin.sym} 2000 1430 0 0 {name=l165 lab=VTH}
C {devices/lab_pin.sym} 1980 1400 0 0 {name=l166 lab=VSS}
T {2.2k load, 1 / 227 of RREF, 0.055 pe a step at 41 mV/pe} 2020 1400 0 0 0.2 0.2 {}

T {complements of the code bits} 0 1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l167 lab=FINE0}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l168 lab=VDD}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l169 lab=FINE0_B}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l170 lab=VDD}
T {minimum inverter} 40 1810 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l171 lab=FINE0}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l172 lab=FINE0_B}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l173 lab=VSS}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l174 lab=VSS}
T {minimum inverter} 40 2010 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l175 lab=FINE1}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l176 lab=VDD}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l177 lab=FINE1_B}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l178 lab=VDD}
T {minimum inverter} 440 1810 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 2000 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l179 lab=FINE1}
C {devices/lab_pin.sym} 420 1970 0 1 {name=l180 lab=FINE1_B}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 420 2000 0 1 {name=l182 lab=VSS}
T {minimum inverter} 440 2010 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l183 lab=FINE2}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l184 lab=VDD}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l185 lab=FINE2_B}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l186 lab=VDD}
T {minimum inverter} 840 1810 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l187 lab=FINE2}
C {devices/lab_pin.sym} 820 1970 0 1 {name=l188 lab=FINE2_B}
C {devices/lab_pin.sym} 820 2030 0 1 {name=l189 lab=VSS}
C {devices/lab_pin.sym} 820 2000 0 1 {name=l190 lab=VSS}
T {minimum inverter} 840 2010 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MIP3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l191 lab=FINE3}
C {devices/lab_pin.sym} 1220 1770 0 1 {name=l192 lab=VDD}
C {devices/lab_pin.sym} 1220 1830 0 1 {name=l193 lab=FINE3_B}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l194 lab=VDD}
T {minimum inverter} 1240 1810 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=MIN3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=l195 lab=FINE3}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=l196 lab=FINE3_B}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=l197 lab=VSS}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l198 lab=VSS}
T {minimum inverter} 1240 2010 0 0 0.2 0.2 {}
