v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge preamplifier feedback} -400 -700 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -580 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -540 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -500 0 0 {name=p3 lab=PA}
C {devices/iopin.sym} -400 -460 0 0 {name=p4 lab=IN}
C {devices/ipin.sym} -400 -420 0 0 {name=p5 lab=GAIN}
C {devices/opin.sym} -400 -380 0 0 {name=p6 lab=LS_DRIVE}
C {devices/ipin.sym} -400 -340 0 0 {name=p7 lab=LS_GATE}
T {The level-shift loop closes outside the cell, from LS_DRIVE to LS_GATE.} -400 -300 0 0 0.2 0.2 {}

T {gain select} 0 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 lab=GAIN}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 lab=gain_n}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 lab=VDD}
T {inverter, drives only switch gates} 60 -460 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 -360 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l5 lab=gain_n}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l6 lab=GAIN}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l8 lab=VSS}
T {inverter} 60 -320 0 0 0.2 0.2 {}

T {feedback capacitors, bottom plates off PA} 400 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -500 0 0 {name=C1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -530 0 1 {name=l9 lab=PA}
C {devices/lab_pin.sym} 400 -470 0 1 {name=l10 lab=IN}
T {Cf_HG, one 1 pF unit, top plate on PA} 440 -460 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -500 0 0 {name=C2 model=cap_mim_m3_1 W=22.21 L=22.21 MF=20 spiceprefix=X}
C {devices/lab_pin.sym} 800 -530 0 1 {name=l11 lab=IN}
C {devices/lab_pin.sym} 800 -470 0 1 {name=l12 lab=clg}
T {Cf_LG, twenty 1 pF units, bottom plates on clg} 840 -460 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -300 0 0 {name=M3 L=0.15 W=60 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l13 lab=clg}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l14 lab=gain_n}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l15 lab=PA}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l16 lab=VSS}
T {Cf_LG switch, NMOS half, low Vt, strong at the PA floor} 460 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -150 0 0 {name=M16 L=0.35 W=120 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l81 lab=clg}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l82 lab=GAIN}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l83 lab=PA}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l84 lab=VDD}
T {PMOS half, low Vt. Standard-Vt halves leave 8 kohm near 0.9 V at ss, 1.62 V, -20 C;
these stay under 170 ohm from 0.3 to 1.3 V.} 460 -110 0 0 0.2 0.2 {}
T {The switch sits on PA, so that in high gain the array and its bottom plates
hang on IN and PA carries only the switch junctions.} 460 -80 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l17 lab=clg}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l18 lab=GAIN}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l19 lab=IN}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l20 lab=VSS}
T {keeper, minimum size} 860 -260 0 0 0.2 0.2 {}
T {Ties the floating plate of Cf_LG to IN in high gain,
so that no charge is stored on it.} 860 -230 0 0 0.2 0.2 {}

T {DC path} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.69 L=211.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l21 lab=PA}
C {devices/lab_pin.sym} 0 30 0 1 {name=l22 lab=ls}
C {devices/lab_pin.sym} -20 0 0 0 {name=l23 lab=VSS}
T {R_LS, 100 kohm} 40 20 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R2 W=0.69 L=211.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l24 lab=ls}
C {devices/lab_pin.sym} 400 30 0 1 {name=l25 lab=IN}
C {devices/lab_pin.sym} 380 0 0 0 {name=l26 lab=VSS}
T {Rf, 100 kohm, 200 ns with R_LS and Cf_HG} 440 20 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R3 W=0.69 L=9.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l27 lab=ls}
C {devices/lab_pin.sym} 800 30 0 1 {name=l28 lab=rlg}
C {devices/lab_pin.sym} 780 0 0 0 {name=l29 lab=VSS}
T {Rf_LG, 4.85 kohm, 2.2 us with M5} 840 20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l30 lab=rlg}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l31 lab=gain_n}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l32 lab=IN}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l33 lab=VSS}
T {Rf_LG switch, about 150 ohm} 1260 40 0 0 0.2 0.2 {}

T {level-shift sink, I_LS about 1.8 VGS(M6) / R4} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M6 L=4 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l34 lab=LS_DRIVE}
C {devices/lab_pin.sym} -20 500 0 0 {name=l35 lab=vx}
C {devices/lab_pin.sym} 20 530 0 1 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 20 500 0 1 {name=l37 lab=VSS}
T {reference VGS, 1.4 uA, weak inversion} 60 540 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M7 L=1 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l38 lab=vp}
C {devices/lab_pin.sym} 380 400 0 0 {name=l39 lab=LS_GATE}
C {devices/lab_pin.sym} 420 430 0 1 {name=l40 lab=vx}
C {devices/lab_pin.sym} 420 400 0 1 {name=l41 lab=VSS}
T {follower, puts VGS of M6 across R4} 460 440 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=R4 W=0.69 L=916 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 570 0 1 {name=l42 lab=vx}
C {devices/lab_pin.sym} 400 630 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 380 600 0 0 {name=l44 lab=VSS}
T {R_ref, 430 kohm, same width as R1} 440 620 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 300 0 0 {name=M8 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 780 300 0 0 {name=l46 lab=vp}
C {devices/lab_pin.sym} 820 330 0 1 {name=l47 lab=vp}
C {devices/lab_pin.sym} 820 300 0 1 {name=l48 lab=VDD}
T {mirror diode, low Vt for headroom at 1.62 V} 860 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=M9 L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l50 lab=vp}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l51 lab=LS_DRIVE}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l52 lab=VDD}
T {feeds M6, 1:1} 1260 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M10 L=4 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l53 lab=ls}
C {devices/lab_pin.sym} 780 600 0 0 {name=l54 lab=vx}
C {devices/lab_pin.sym} 820 630 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 820 600 0 1 {name=l56 lab=VSS}
T {I_LS sink, 2.5 uA, 2x M6 at a lower Vds} 860 640 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M11 L=15 W=60 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l58 lab=LS_DRIVE}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l60 lab=VSS}
T {7.7 pF on LS_DRIVE, the dominant pole of the VGS/R loop} 1260 640 0 0 0.2 0.2 {}
T {The VGS/R loop relaxes at about 8 MHz without it
once a PA step kicks vx through M10.} 1260 670 0 0 0.2 0.2 {}

T {start-up} 1600 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M12 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l63 lab=vs2}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l64 lab=VDD}
T {weak pull-up, about 0.7 uA} 1660 340 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1600 450 0 0 {name=M13 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 420 0 1 {name=l65 lab=vs2}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l66 lab=VSS}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l67 lab=vs}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l68 lab=VDD}
T {second half of the pull-up} 1660 490 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M14 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l69 lab=vs}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l70 lab=vx}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l72 lab=VSS}
T {pulls vs low once vx is up} 1660 640 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2000 450 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 420 0 1 {name=l73 lab=vp}
C {devices/lab_pin.sym} 1980 450 0 0 {name=l74 lab=vs}
C {devices/lab_pin.sym} 2020 480 0 1 {name=l75 lab=vx}
C {devices/lab_pin.sym} 2020 450 0 1 {name=l76 lab=VSS}
T {kick from vp into R4, off in operation} 2060 490 0 0 0.2 0.2 {}
