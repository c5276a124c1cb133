v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Fast shaper} -400 -560 0 0 0.6 0.6 {}
T {SUM must be wired to FB at the level above. PA reaches the amplifier only through CIN, so the OUT baseline is VREF plus the amplifier offset.} -400 -500 0 0 0.25 0.25 {}
C {devices/iopin.sym} -380 -420 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -380 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -380 -340 0 0 {name=p3 lab=PA}
C {devices/ipin.sym} -380 -300 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} -380 -260 0 0 {name=p5 lab=SUM}
C {devices/ipin.sym} -380 -220 0 0 {name=p6 lab=FB}
C {devices/opin.sym} -380 -180 0 0 {name=p7 lab=OUT}
C {devices/ipin.sym} -380 -140 0 0 {name=p8 lab=IB}

T {input CR} 0 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=CIN model=cap_mim_m3_1 W=14.7 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=P}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=PA}
T {0.45 pF, bottom plate on PA, large against the 75 fF at P} 20 -300 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 -100 0 0 {name=RIN W=0.35 L=16.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l3 lab=P}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l4 lab=VREF}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l5 lab=VSS}
T {16.6k x CIN = 7.5 ns, short for a steep leading edge} 20 -100 0 0 0.2 0.2 {}

T {feedback, one active pole} 0 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RF W=0.35 L=199 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l6 lab=OUT}
C {devices/lab_pin.sym} 0 230 0 0 {name=l7 lab=SUM}
C {devices/lab_pin.sym} -20 200 0 0 {name=l8 lab=VSS}
T {200k, sets the integrator with CF} 20 200 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CF model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l9 lab=SUM}
C {devices/lab_pin.sym} 0 430 0 0 {name=l10 lab=OUT}
T {20 fF x RF = 4 ns, the amplifier's own roll-off adds about as much} 20 400 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RG W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l11 lab=SUM}
C {devices/lab_pin.sym} 0 630 0 0 {name=l12 lab=G}
C {devices/lab_pin.sym} -20 600 0 0 {name=l13 lab=VSS}
T {30k, gain 7.7 to win back the short differentiator's loss} 20 600 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CG model=cap_mim_m3_1 W=54 L=54 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l14 lab=G}
C {devices/lab_pin.sym} 0 830 0 0 {name=l15 lab=VREF}
T {5.8 pF blocks DC, so the offset is not amplified. RG x CG = 174 ns} 20 800 0 0 0.2 0.2 {}

T {amplifier} 900 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MB1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l18 lab=IB}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l19 lab=IB}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l21 lab=VSS}
T {IB sink, 5 uA} 940 -290 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MB2 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l22 lab=IB}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l23 lab=PB}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l24 lab=VSS}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l25 lab=VSS}
T {2 x MB1, 10 uA into the PMOS diode} 940 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -300 0 0 {name=MB3 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l26 lab=PB}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l28 lab=PB}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l29 lab=VDD}
T {PMOS reference, unit of MT} 1340 -290 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -100 0 0 {name=MT L=1 W=130 nf=13 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l30 lab=PB}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l32 lab=TAIL}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l33 lab=VDD}
T {tail 32.5 x MB3, about 325 uA for the bandwidth at gain 7.7} 1340 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 100 0 0 {name=M1 L=1 W=160 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 100 0 0 {name=l34 lab=P}
C {devices/lab_pin.sym} 920 70 0 1 {name=l35 lab=TAIL}
C {devices/lab_pin.sym} 920 130 0 1 {name=l36 lab=D1}
C {devices/lab_pin.sym} 920 100 0 1 {name=l37 lab=TAIL}
T {160 um2 for 0.9 mV sigma a device, gm about 1.55 mS} 940 110 0 0 0.2 0.2 {}
T {well on TAIL, so the loop bootstraps its gate-to-bulk capacitance off P} 940 125 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 100 0 0 {name=M2 L=1 W=160 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l38 lab=FB}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l39 lab=TAIL}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l40 lab=OUT}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l41 lab=TAIL}
T {matched to M1, same well} 1340 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=MN3 L=2 W=128 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 300 0 0 {name=l42 lab=D1}
C {devices/lab_pin.sym} 920 270 0 1 {name=l43 lab=D1}
C {devices/lab_pin.sym} 920 330 0 1 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 920 300 0 1 {name=l45 lab=VSS}
T {LVT diode near the OUT level, 256 um2 for 0.34 mV sigma} 940 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 300 0 0 {name=MN4 L=2 W=130 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l46 lab=D1}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l47 lab=OUT}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l49 lab=VSS}
T {1.5 % wider than MN3 to cancel the offset from OUT sitting below D1} 1340 310 0 0 0.2 0.2 {}

C {devices/parax_cap.sym} 0 1180 0 0 {name=Cw_out gnd=VSS value=20f m=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l50 lab=OUT}
T {wire estimate, FAST runs to the discriminator, whose input pair is the main load} 20 1200 0 0 0.2 0.2 {}
