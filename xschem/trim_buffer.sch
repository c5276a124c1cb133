v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim buffer} -560 -760 0 0 0.5 0.5 {}
C {devices/iopin.sym} -500 -660 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -620 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -580 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -500 -540 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -460 -500 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -500 -460 0 0 {name=p6 lab=IB}

T {Bias} -380 -320 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -100 0 0 {name=MNB L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l2 lab=IB}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l4 lab=VSS}
T {IB diode, 5 uA, VGS about 0.6 V} -380 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -120 -100 0 0 {name=MNM L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 -100 0 0 {name=l5 lab=IB}
C {devices/lab_pin.sym} -100 -130 0 1 {name=l6 lab=pbias}
C {devices/lab_pin.sym} -100 -100 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -100 -70 0 1 {name=l8 lab=VSS}
T {1:1 copy into the PMOS diode} -140 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -120 -260 0 0 {name=MPB L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -140 -260 0 0 {name=l9 lab=pbias}
C {devices/lab_pin.sym} -100 -290 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} -100 -260 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} -100 -230 0 1 {name=l12 lab=pbias}
T {PMOS unit, 5 uA} -140 -320 0 0 0.2 0.2 {}

T {Input stage} 100 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPT L=1 W=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l13 lab=pbias}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l16 lab=tail}
T {tail, two units, 10 uA} 250 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -260 0 0 {name=MPP L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l17 lab=INP}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l18 lab=tail}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l20 lab=first}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -260 0 0 {name=MPN L=1 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 -260 0 0 {name=l21 lab=INN}
C {devices/lab_pin.sym} 340 -290 0 1 {name=l22 lab=tail}
C {devices/lab_pin.sym} 340 -260 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 340 -230 0 1 {name=l24 lab=mirror}
T {LVT pair in weak inversion, so the tail stays in saturation at 0.6 V in and VDD 1.62 V.
Body on VDD: the body effect lifts the sources at the 0.12 V end and keeps the pair saturated.} 100 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -100 0 0 {name=MNL L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l25 lab=mirror}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l26 lab=first}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -100 0 0 {name=MND L=1 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 300 -100 0 0 {name=l29 lab=mirror}
C {devices/lab_pin.sym} 340 -130 0 1 {name=l30 lab=mirror}
C {devices/lab_pin.sym} 340 -100 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 340 -70 0 1 {name=l32 lab=VSS}
T {LVT mirror load, wide for a low VGS
under the pair drains at the low input end} 100 -40 0 0 0.2 0.2 {}

T {Output stage} 560 -480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MPO L=1 W=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l33 lab=pbias}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l36 lab=OUT}
T {load, four units, 20 uA} 650 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -100 0 0 {name=MNO L=1 W=8 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l37 lab=first}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l38 lab=OUT}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l40 lab=VSS}
T {4x the mirror load at 4x its current,
so first sits at the mirror VGS} 650 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 -300 0 0 {name=RZ W=0.35 L=5.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -330 0 0 {name=l41 lab=first}
C {devices/lab_pin.sym} 460 -270 0 0 {name=l42 lab=zero}
C {devices/lab_pin.sym} 440 -300 0 0 {name=l43 lab=VSS}
T {6 kohm, above 1/gm of MNO,
moves the Miller zero to the left half plane} 330 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 -200 0 0 {name=CC W=31 L=31 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -230 0 0 {name=l44 lab=zero}
C {devices/lab_pin.sym} 460 -170 0 0 {name=l45 lab=OUT}
T {Miller 1.9 pF, loop unity near 4.5 MHz,
bottom plate on OUT} 480 -210 0 0 0.2 0.2 {}
