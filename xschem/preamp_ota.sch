v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge preamplifier OTA} -400 -900 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -780 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -740 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -700 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -660 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -400 -620 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -400 -580 0 0 {name=p6 lab=IB}

T {bias references} 0 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -700 0 0 {name=M5 L=2 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l2 lab=pt}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l3 lab=pt}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l4 lab=VDD}
T {tail reference diode, 10 uA, 1/70 of the tail (W 32 um against 2 x 1128 um)} 60 -660 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -700 0 0 {name=M6 L=2 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l6 lab=pt}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l7 lab=vcn}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l8 lab=VDD}
T {copy of M5, 10 uA into M7} 460 -660 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=M9 L=0.5 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l10 lab=vcp}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l11 lab=vcp}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l12 lab=VDD}
T {vcp diode, 5 uA, top Vsd about 0.2 V} 860 -660 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M2 L=1.5 W=120 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l13 lab=IB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 lab=ref_gate}
C {devices/lab_pin.sym} 20 330 0 1 {name=l15 lab=nb}
C {devices/lab_pin.sym} 20 300 0 1 {name=l16 lab=VSS}
T {lvt cascode on ref_gate, holds M1 near the sink Vds (0.14 V)} 60 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M1 L=3 W=60 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l17 lab=nb}
C {devices/lab_pin.sym} -20 500 0 0 {name=l18 lab=ref_gate}
C {devices/lab_pin.sym} 20 530 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 500 0 1 {name=l20 lab=VSS}
T {IB sink, 10 uA in 12 fingers} 60 540 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=M4 L=1.5 W=120 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l21 lab=pt}
C {devices/lab_pin.sym} 380 300 0 0 {name=l22 lab=ref_gate}
C {devices/lab_pin.sym} 420 330 0 1 {name=l23 lab=nt}
C {devices/lab_pin.sym} 420 300 0 1 {name=l24 lab=VSS}
T {as M2, holds M3 near the sink Vds} 460 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=M3 L=3 W=60 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l25 lab=nt}
C {devices/lab_pin.sym} 380 500 0 0 {name=l26 lab=sink_gate}
C {devices/lab_pin.sym} 420 530 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 420 500 0 1 {name=l28 lab=VSS}
T {copy of M1, 10 uA, on sink_gate so that the tail tracks the sinks} 460 540 0 0 0.2 0.2 {}
T {M2 and M4 take their gates from ref_gate, not vcn, so that the
references cannot rest at zero current and need no start-up device.} 0 600 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M7 L=1.5 W=3.6 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 1 {name=l29 lab=vcn}
C {devices/lab_pin.sym} 780 500 0 0 {name=l30 lab=vcn}
C {devices/lab_pin.sym} 820 530 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 820 500 0 1 {name=l32 lab=VSS}
T {vcn diode, 10 uA, folding nodes near 0.14 V} 860 540 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M8 L=3 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l33 lab=vcp}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l34 lab=sink_gate}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l36 lab=VSS}
T {half of M1, 5 uA out of M9} 1260 540 0 0 0.2 0.2 {}

T {sink gate buffer} 1600 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 500 0 0 {name=M33 L=1 W=24 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l118 lab=IB}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l119 lab=ref_gate}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l120 lab=VSS}
T {follower, 10 uA, lvt for headroom under bias_gen} 1660 540 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 500 0 0 {name=M34 L=1 W=96 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l129 lab=ref_gate}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l130 lab=IB}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l131 lab=sink_gate}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l132 lab=VSS}
T {pass device, 4x M33} 2060 540 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2400 500 0 0 {name=M35 L=3 W=60 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 470 0 1 {name=l133 lab=ref_gate}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l134 lab=ref_gate}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l136 lab=VSS}
T {follower load, copy of M1} 2460 540 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 700 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 670 0 0 {name=l137 lab=IB}
C {devices/lab_pin.sym} 1600 730 0 0 {name=l138 lab=VSS}
T {0.45 pF, bias loop phase margin 70 deg} 1640 700 0 0 0.2 0.2 {}

T {IB only sees M2, C1 and the gates of M33 and M34, so it no longer charges the
115 pF of sink_gate. M34 carries no DC current, so sink_gate equals ref_gate, and its
conductance scales with IB, which keeps the loop margin the same in standby.} 1600 800 0 0 0.2 0.2 {}

T {tail, 0.72 mA} 1200 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -700 0 0 {name=M10 L=2 W=1128 nf=48 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l38 lab=pt}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 1220 -700 0 1 {name=l40 lab=VDD}
T {35x M5, L 2 um against DIBL} 1260 -660 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -700 0 0 {name=M11 L=2 W=1128 nf=48 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l42 lab=pt}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l44 lab=VDD}
T {35x M5, second half} 1660 -660 0 0 0.2 0.2 {}

T {input pair, 3 mm a side, gm/Id about 18} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M12 L=0.5 W=750 nf=30 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l45 lab=tail}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l46 lab=INP}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l47 lab=f1}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l48 lab=VDD}
T {quarter of the REF side, 90 uA, 25 um fingers} 60 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -300 0 0 {name=M13 L=0.5 W=750 nf=30 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l49 lab=tail}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l50 lab=INP}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l51 lab=f1}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l52 lab=VDD}
T {as M12} 460 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=M14 L=0.5 W=750 nf=30 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l53 lab=tail}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l54 lab=INP}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l55 lab=f1}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l56 lab=VDD}
T {as M12} 860 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=M15 L=0.5 W=750 nf=30 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l57 lab=tail}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l58 lab=INP}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l59 lab=f1}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l60 lab=VDD}
T {as M12} 1260 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M16 L=0.5 W=750 nf=30 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l61 lab=tail}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l62 lab=INN}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l63 lab=f2}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l64 lab=VDD}
T {quarter of the IN side, 90 uA} 60 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -100 0 0 {name=M17 L=0.5 W=750 nf=30 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l65 lab=tail}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l66 lab=INN}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l67 lab=f2}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l68 lab=VDD}
T {as M16} 460 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -100 0 0 {name=M18 L=0.5 W=750 nf=30 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l69 lab=tail}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l70 lab=INN}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l71 lab=f2}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l72 lab=VDD}
T {as M16} 860 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=M19 L=0.5 W=750 nf=30 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l73 lab=tail}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l74 lab=INN}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l75 lab=f2}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l76 lab=VDD}
T {as M16} 1260 -60 0 0 0.2 0.2 {}

T {folding sinks, 0.47 mA a side} 800 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M20 L=3 W=875.2 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l77 lab=f1}
C {devices/lab_pin.sym} 780 300 0 0 {name=l78 lab=sink_gate}
C {devices/lab_pin.sym} 820 330 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l80 lab=VSS}
T {third of a sink, 14.6x M1 and about 6 % more for its wider fingers, L 3 um and weak inversion for 0.15 V} 860 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M21 L=3 W=875.2 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l81 lab=f1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l82 lab=sink_gate}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l84 lab=VSS}
T {as M20} 1260 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M22 L=3 W=875.2 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l85 lab=f2}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l86 lab=sink_gate}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l88 lab=VSS}
T {as M20} 1660 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M23 L=3 W=875.2 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l89 lab=f2}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l90 lab=sink_gate}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l92 lab=VSS}
T {as M20} 2060 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M31 L=3 W=875.2 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 1 {name=l121 lab=f1}
C {devices/lab_pin.sym} 780 700 0 0 {name=l122 lab=sink_gate}
C {devices/lab_pin.sym} 820 730 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 820 700 0 1 {name=l124 lab=VSS}
T {as M20} 860 740 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M32 L=3 W=875.2 nf=40 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l125 lab=f2}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l126 lab=sink_gate}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l128 lab=VSS}
T {as M20} 1260 740 0 0 0.2 0.2 {}

T {cascodes and load, 0.1 mA a branch} 2000 -800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=M24 L=1.5 W=600 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 0 1 {name=l93 lab=d1}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l94 lab=vcn}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l95 lab=f1}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l96 lab=VSS}
T {L 1.5 um for gain at the PA floor, Vdsat 0.07 V} 2060 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=M25 L=1.5 W=600 nf=24 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 0 1 {name=l97 lab=OUT}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l98 lab=vcn}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l99 lab=f2}
C {devices/lab_pin.sym} 2420 100 0 1 {name=l100 lab=VSS}
T {as M24} 2460 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2000 -700 0 0 {name=M26 L=1 W=400 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -730 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1980 -700 0 0 {name=l102 lab=d1}
C {devices/lab_pin.sym} 2020 -670 0 1 {name=l103 lab=p1}
C {devices/lab_pin.sym} 2020 -700 0 1 {name=l104 lab=VDD}
T {mirror, standard Vt for output resistance, Vdsat 0.1 V} 2060 -660 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2400 -700 0 0 {name=M27 L=1 W=400 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -730 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 2380 -700 0 0 {name=l106 lab=d1}
C {devices/lab_pin.sym} 2420 -670 0 1 {name=l107 lab=p2}
C {devices/lab_pin.sym} 2420 -700 0 1 {name=l108 lab=VDD}
T {as M26} 2460 -660 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2000 -500 0 0 {name=M28 L=0.5 W=200 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -530 0 1 {name=l109 lab=p1}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=l110 lab=vcp}
C {devices/lab_pin.sym} 2020 -470 0 1 {name=l111 lab=d1}
C {devices/lab_pin.sym} 2020 -500 0 1 {name=l112 lab=VDD}
T {p cascode, kept small for the output capacitance} 2060 -460 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2400 -500 0 0 {name=M29 L=0.5 W=200 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -530 0 1 {name=l113 lab=p2}
C {devices/lab_pin.sym} 2380 -500 0 0 {name=l114 lab=vcp}
C {devices/lab_pin.sym} 2420 -470 0 1 {name=l115 lab=OUT}
C {devices/lab_pin.sym} 2420 -500 0 1 {name=l116 lab=VDD}
T {as M28} 2460 -460 0 0 0.2 0.2 {}
