v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Slow shaper} -400 -560 0 0 0.6 0.6 {}
T {OUT must be wired to FB at the level above. CA returns to FB, not OUT, so that breaking that wire also opens the Sallen-Key path.} -400 -500 0 0 0.25 0.25 {}
C {devices/iopin.sym} -380 -420 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -380 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -380 -340 0 0 {name=p3 lab=PA}
C {devices/ipin.sym} -380 -300 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -380 -260 0 0 {name=p5 lab=GAIN}
C {devices/ipin.sym} -380 -220 0 0 {name=p6 lab=FB}
C {devices/opin.sym} -380 -180 0 0 {name=p7 lab=OUT}
C {devices/ipin.sym} -380 -140 0 0 {name=p8 lab=IB}

T {pole-zero network} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C1 model=cap_mim_m3_1 W=12 L=12.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=X}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=PA}
T {0.30 pF, bottom plate on PA, small load on the preamplifier} 20 -300 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=RPZ W=0.35 L=663 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l3 lab=PA}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l4 lab=MID}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l5 lab=VSS}
T {667k x C1 = 200 ns, the high-gain preamplifier decay} 20 -100 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 100 0 0 {name=RLG W=0.35 L=6620 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l6 lab=MID}
C {devices/lab_pin.sym} 0 130 0 0 {name=l7 lab=TAP}
C {devices/lab_pin.sym} -20 100 0 0 {name=l8 lab=VSS}
T {6.65M adds to RPZ for 2.2 us at low gain, minimum width for the least substrate capacitance} 20 100 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MSW L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l9 lab=GAIN}
C {devices/lab_pin.sym} 20 270 0 1 {name=l10 lab=MID}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 lab=X}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 lab=VSS}
T {bypasses RLG at high gain, sits near 0.5 V so a few kohm on} 40 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=R1 W=0.35 L=186 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l13 lab=X}
C {devices/lab_pin.sym} 0 530 0 0 {name=l14 lab=VREF}
C {devices/lab_pin.sym} -20 500 0 0 {name=l15 lab=VSS}
T {188k, DC gain from PA 0.22 at high gain} 20 500 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MSW2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l65 lab=GAIN_B}
C {devices/lab_pin.sym} 420 270 0 1 {name=l66 lab=TAP}
C {devices/lab_pin.sym} 420 330 0 1 {name=l67 lab=X}
C {devices/lab_pin.sym} 420 300 0 1 {name=l68 lab=VSS}
T {opens the far end of RLG at high gain, so its 0.25 pF stays off X} 440 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MGP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 500 0 0 {name=l69 lab=GAIN}
C {devices/lab_pin.sym} 420 470 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 420 530 0 1 {name=l71 lab=GAIN_B}
C {devices/lab_pin.sym} 420 500 0 1 {name=l72 lab=VDD}
T {minimum inverter for GAIN_B} 440 510 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MGN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 700 0 0 {name=l73 lab=GAIN}
C {devices/lab_pin.sym} 420 670 0 1 {name=l74 lab=GAIN_B}
C {devices/lab_pin.sym} 420 730 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 420 700 0 1 {name=l76 lab=VSS}
T {minimum inverter for GAIN_B} 440 710 0 0 0.2 0.2 {}

C {devices/capa.sym} 0 700 0 0 {name=Cw_x value=10f}
C {devices/lab_pin.sym} 0 670 0 0 {name=l16 lab=X}
C {devices/lab_pin.sym} 0 730 0 0 {name=l17 lab=VSS}
T {wire estimate, X spans the resistor field} 20 700 0 0 0.2 0.2 {}

T {Sallen-Key low pass} 700 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 700 -300 0 0 {name=RA W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -330 0 0 {name=l18 lab=X}
C {devices/lab_pin.sym} 700 -270 0 0 {name=l19 lab=Y}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l20 lab=VSS}
T {80k, set with RB, CA and CB for real poles near 50 ns} 720 -300 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 700 -100 0 0 {name=RB W=0.35 L=57 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l21 lab=Y}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l22 lab=Z}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l23 lab=VSS}
T {57k, low so that CB can be large for kT/C} 720 -100 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 700 100 0 0 {name=CA model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 70 0 0 {name=l24 lab=Y}
C {devices/lab_pin.sym} 700 130 0 0 {name=l25 lab=FB}
T {0.74 pF feedback, bottom plate on the driven side} 720 100 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 700 300 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 270 0 0 {name=l26 lab=Z}
C {devices/lab_pin.sym} 700 330 0 0 {name=l27 lab=VSS}
T {0.21 pF, sets the kT/C noise at Z} 720 300 0 0 0.2 0.2 {}

T {follower amplifier} 1400 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=MB1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l28 lab=IB}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l29 lab=IB}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l31 lab=VSS}
T {IB sink, 5 uA} 1440 -290 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=MB2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l32 lab=IB}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l33 lab=PB}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l35 lab=VSS}
T {1:1 copy into the PMOS diode} 1440 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -300 0 0 {name=MB3 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l36 lab=PB}
C {devices/lab_pin.sym} 1820 -330 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1820 -270 0 1 {name=l38 lab=PB}
C {devices/lab_pin.sym} 1820 -300 0 1 {name=l39 lab=VDD}
T {PMOS reference, unit of MT} 1840 -290 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -100 0 0 {name=MT L=2 W=48 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l40 lab=PBF}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l42 lab=TAIL}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l43 lab=VDD}
T {tail 24 x MB3, about 115 uA} 1840 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 100 0 0 {name=M1 L=1 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l44 lab=Z}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l45 lab=TAIL}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l46 lab=D1}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l47 lab=VDD}
T {LVT for inputs down to 0.4 V at ss_cold, L = 1 for 30 dB} 1440 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 100 0 0 {name=M2 L=1 W=40 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l48 lab=FB}
C {devices/lab_pin.sym} 1820 70 0 1 {name=l49 lab=TAIL}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l50 lab=OUT}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l51 lab=VDD}
T {matched to M1} 1840 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 300 0 0 {name=MN3 L=4 W=12 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l52 lab=D1}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l53 lab=D1}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l55 lab=VSS}
T {long LVT diode, low gm so its noise stays below the pair} 1440 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=MN4 L=4 W=12.6 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l56 lab=D1}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l57 lab=OUT}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l59 lab=VSS}
T {5 % wider than MN3, cancels the offset from OUT sitting below D1} 1840 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 2200 -300 0 0 {name=RPB W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -330 0 0 {name=l60 lab=PB}
C {devices/lab_pin.sym} 2200 -270 0 0 {name=l61 lab=PBF}
C {devices/lab_pin.sym} 2180 -300 0 0 {name=l62 lab=VSS}
T {500k with CPB, filters bias noise below 0.3 MHz} 2220 -300 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -100 0 0 {name=CPB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -130 0 0 {name=l63 lab=PBF}
C {devices/lab_pin.sym} 2200 -70 0 0 {name=l64 lab=VDD}
T {1 pF to VDD, the tail gate follows the supply} 2220 -100 0 0 0.2 0.2 {}
