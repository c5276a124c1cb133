v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Discriminator} -400 -560 0 0 0.6 0.6 {}
T {TRIG rises when INP exceeds INN. Standby (IB = 0) leaves the second stage without pull-up, so the weak pull-down MN7 keeps OUT low.} -400 -500 0 0 0.25 0.25 {}
C {devices/iopin.sym} -380 -420 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -380 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -380 -340 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -380 -300 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -380 -260 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -380 -220 0 0 {name=p6 lab=IB}

T {bias} -400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=MB1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 100 0 0 {name=l1 lab=IB}
C {devices/lab_pin.sym} -280 70 0 1 {name=l2 lab=IB}
C {devices/lab_pin.sym} -280 130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -280 100 0 1 {name=l4 lab=VSS}
T {IB sink, 5 uA} -260 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=MB2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 300 0 0 {name=l5 lab=IB}
C {devices/lab_pin.sym} -280 270 0 1 {name=l6 lab=PB}
C {devices/lab_pin.sym} -280 330 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} -280 300 0 1 {name=l8 lab=VSS}
T {1:1 copy of IB into PMOS diode} -260 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -100 0 0 {name=MB3 L=1 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l9 lab=PB}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l11 lab=PB}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l12 lab=VDD}
T {PMOS reference, unit of MT and MP6} -260 -90 0 0 0.2 0.2 {}

T {input stage} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=MT L=1 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l13 lab=PB}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l16 lab=VDD}
T {tail 40 uA (8 x MB3)} 240 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=M1 L=0.35 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l17 lab=INP}
C {devices/lab_pin.sym} 20 70 0 1 {name=l18 lab=TAIL}
C {devices/lab_pin.sym} 20 130 0 1 {name=l19 lab=A}
C {devices/lab_pin.sym} 20 100 0 1 {name=l20 lab=VDD}
T {LVT pair for inputs near 0.5 V,} 40 110 0 0 0.2 0.2 {}
T {gm/Id about 18, short L for speed} 40 125 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=M2 L=0.35 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 100 0 0 {name=l21 lab=INN}
C {devices/lab_pin.sym} 420 70 0 1 {name=l22 lab=TAIL}
C {devices/lab_pin.sym} 420 130 0 1 {name=l23 lab=D2}
C {devices/lab_pin.sym} 420 100 0 1 {name=l24 lab=VDD}
T {matched to M1} 440 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN4 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 300 0 0 {name=l25 lab=D2}
C {devices/lab_pin.sym} 20 270 0 1 {name=l26 lab=A}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 lab=VSS}
T {mirror output, 20 uA} 40 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN3 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l29 lab=D2}
C {devices/lab_pin.sym} 420 270 0 1 {name=l30 lab=D2}
C {devices/lab_pin.sym} 420 330 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l32 lab=VSS}
T {mirror diode, 20 uA} 440 310 0 0 0.2 0.2 {}

T {second stage} 700 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -100 0 0 {name=MP6 L=1 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l33 lab=PB}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l35 lab=B}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l36 lab=VDD}
T {load 40 uA (8 x MB3)} 840 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MN5 L=0.5 W=3.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 100 0 0 {name=l37 lab=A}
C {devices/lab_pin.sym} 820 70 0 1 {name=l38 lab=B}
C {devices/lab_pin.sym} 820 130 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 820 100 0 1 {name=l40 lab=VSS}
T {1.75 x MN4: trips at zero input with MP6 less the pull-down} 840 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MN7 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 820 270 0 1 {name=l42 lab=B}
C {devices/lab_pin.sym} 820 330 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l44 lab=VSS}
T {weak pull-down, a few uA, holds B low in standby} 840 310 0 0 0.2 0.2 {}

T {output inverters} 1200 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=MI1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l45 lab=B}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l47 lab=C}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l48 lab=VDD}
T {small first inverter, light load on B} 1340 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MI1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l49 lab=B}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l50 lab=C}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l52 lab=VSS}
T {half of MI1P} 1340 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1700 -100 0 0 {name=MI2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l53 lab=C}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l55 lab=OUT}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l56 lab=VDD}
T {drives 20 fF in well under 1 ns} 1740 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MI2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l57 lab=C}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l58 lab=OUT}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l60 lab=VSS}
T {half of MI2P} 1740 110 0 0 0.2 0.2 {}
