v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Discriminator} -400 -560 0 0 0.6 0.6 {}
T {TRIG rises when INP exceeds INN. The large matched pair sits in a resistor-loaded preamplifier whose drains barely move, so its capacitance does not slow the comparator behind it.} -400 -500 0 0 0.25 0.25 {}
T {Standby (IB = 0) leaves the output stage without pull-up, so the weak pull-down MN7 keeps OUT low.} -400 -470 0 0 0.25 0.25 {}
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
T {PMOS reference, unit of MT, MT3 and MP6} -260 -90 0 0 0.2 0.2 {}

T {preamplifier} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=MT L=1 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l13 lab=PB}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l16 lab=VDD}
T {tail about 35 uA (8 x MB3)} 240 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=M1 L=1 W=96 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l17 lab=INP}
C {devices/lab_pin.sym} 20 70 0 1 {name=l18 lab=TAIL}
C {devices/lab_pin.sym} 20 130 0 1 {name=l19 lab=A1}
C {devices/lab_pin.sym} 20 100 0 1 {name=l20 lab=VDD}
T {96 um2 for 1.1 mV sigma a device, half the gate} 40 110 0 0 0.2 0.2 {}
T {that FAST must drive, still near gm/Id 14} 40 125 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 100 0 0 {name=M2 L=1 W=96 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 100 0 0 {name=l21 lab=INN}
C {devices/lab_pin.sym} 420 70 0 1 {name=l22 lab=TAIL}
C {devices/lab_pin.sym} 420 130 0 1 {name=l23 lab=A2}
C {devices/lab_pin.sym} 420 100 0 1 {name=l24 lab=VDD}
T {matched to M1} 440 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R1 W=1.41 L=95 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l25 lab=A1}
C {devices/lab_pin.sym} 0 330 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} -20 300 0 0 {name=l27 lab=VSS}
T {23k, A1 rests near 0.4 V, gain about 6} 20 300 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R2 W=1.41 L=95 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l28 lab=A2}
C {devices/lab_pin.sym} 400 330 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=VSS}
T {matched to R1, 134 um2 for 0.2 % sigma} 420 300 0 0 0.2 0.2 {}

T {comparator} 700 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -100 0 0 {name=MT3 L=1 W=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l31 lab=PB}
C {devices/lab_pin.sym} 920 -130 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l33 lab=TAIL3}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l34 lab=VDD}
T {tail 15 uA (3 x MB3), half the first cut for the power aim} 940 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 100 0 0 {name=M3 L=1 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 100 0 0 {name=l35 lab=A2}
C {devices/lab_pin.sym} 720 70 0 1 {name=l36 lab=TAIL3}
C {devices/lab_pin.sym} 720 130 0 1 {name=l37 lab=A}
C {devices/lab_pin.sym} 720 100 0 1 {name=l38 lab=VDD}
T {its offset is divided by the preamplifier gain} 740 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 100 0 0 {name=M4 L=1 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l39 lab=A1}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l40 lab=TAIL3}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l41 lab=D4}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l42 lab=VDD}
T {matched to M3} 1140 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MN4 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 300 0 0 {name=l43 lab=D4}
C {devices/lab_pin.sym} 720 270 0 1 {name=l44 lab=A}
C {devices/lab_pin.sym} 720 330 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 720 300 0 1 {name=l46 lab=VSS}
T {mirror output, 7.5 uA} 740 310 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MN3 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l47 lab=D4}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l48 lab=D4}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l50 lab=VSS}
T {mirror diode, 7.5 uA} 1140 310 0 0 0.2 0.2 {}

T {second stage} 1400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -100 0 0 {name=MP6 L=1 W=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -100 0 0 {name=l51 lab=PB}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 1520 -70 0 1 {name=l53 lab=B}
C {devices/lab_pin.sym} 1520 -100 0 1 {name=l54 lab=VDD}
T {load 12.5 uA (2.5 x MB3), half the first cut} 1540 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MN5 L=1 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l55 lab=A}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l56 lab=B}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l58 lab=VSS}
T {1.5 x MN4: trips at zero input with MP6 less the pull-down} 1540 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MN7 L=16 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l60 lab=B}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l62 lab=VSS}
T {weak pull-down, a few uA, holds B low in standby} 1540 310 0 0 0.2 0.2 {}

T {output inverters} 1900 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=MI1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l63 lab=B}
C {devices/lab_pin.sym} 2020 -130 0 1 {name=l64 lab=VDD}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l65 lab=C}
C {devices/lab_pin.sym} 2020 -100 0 1 {name=l66 lab=VDD}
T {small first inverter, light load on B} 2040 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MI1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l67 lab=B}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l68 lab=C}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l70 lab=VSS}
T {half of MI1P} 2040 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2400 -100 0 0 {name=MI2P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l71 lab=C}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 2420 -70 0 1 {name=l73 lab=OUT}
C {devices/lab_pin.sym} 2420 -100 0 1 {name=l74 lab=VDD}
T {drives 20 fF in well under 1 ns} 2440 -90 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MI2N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l75 lab=C}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l76 lab=OUT}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l78 lab=VSS}
T {half of MI2P} 2440 110 0 0 0.2 0.2 {}
