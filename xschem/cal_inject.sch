v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Calibration injection} -600 -700 0 0 0.5 0.5 {}
C {devices/iopin.sym} -600 -620 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -590 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 680 -400 0 0 {name=p3 lab=IN}
C {devices/ipin.sym} -600 -560 0 0 {name=p4 lab=BUF}
C {devices/ipin.sym} -600 50 0 0 {name=p5 lab=CAL_EN}
C {devices/ipin.sym} -600 -400 0 0 {name=p6 lab=CAL_IN}
T {injection path} -600 -520 0 0 0.3 0.3 {}
N -600 -400 -450 -400 {lab=CAL_IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 -400 1 0 {name=C1 model=cap_mim_m3_1 W=22.21 L=22.21 MF=1 spiceprefix=X}
T {1 pF, one feedback unit;
bottom plate on the driven CAL_IN} -500 -480 0 0 0.2 0.2 {}
N -390 -400 -250 -400 {lab=plate}
C {sky130_fd_pr/res_high_po.sym} -220 -400 1 0 {name=R1 W=0.69 L=12.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -220 -420 0 0 {name=l1 lab=VSS}
T {6.4 kohm: 7 ns with C1 and MS,
the SiPM model's release} -260 -480 0 0 0.2 0.2 {}
N -190 -400 -100 -400 {lab=CI}
N -100 -400 20 -400 {lab=CI}
N 20 -400 100 -400 {lab=CI}
C {devices/parax_cap.sym} -100 -390 0 0 {name=C2 gnd=VSS value=5f m=1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 130 -420 1 0 {name=MS L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 130 -440 130 -470 {lab=gs}
C {devices/lab_pin.sym} 130 -470 0 0 {name=l2 lab=gs}
N 130 -400 130 -370 {lab=VSS}
C {devices/lab_pin.sym} 130 -370 0 0 {name=l3 lab=VSS}
T {Series switch, low Vt: 0.45 to 1.2 kohm up to 0.6 V at ss_cold.
Its gate rests at VSS, below IN, so off it leaks
only through its junctions (pA at ff_hot).} 60 -580 0 0 0.2 0.2 {}
N 160 -400 300 -400 {lab=IN}
N 300 -400 440 -400 {lab=IN}
N 440 -400 560 -400 {lab=IN}
N 560 -400 680 -400 {lab=IN}
C {devices/parax_cap.sym} 560 -390 0 0 {name=C3 gnd=VSS value=20f m=1}
T {route to the core's IN} 580 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 -320 0 0 {name=MD L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 300 -350 300 -400 {lab=IN}
N 300 -290 300 -260 {lab=IN}
N 300 -260 440 -260 {lab=IN}
N 440 -260 440 -400 {lab=IN}
C {devices/lab_pin.sym} 300 -320 0 1 {name=l4 lab=VSS}
N 240 -320 260 -320 {lab=gd}
C {devices/lab_pin.sym} 240 -320 0 0 {name=l5 lab=gd}
T {Dummy, 3/4 of MS, switched in antiphase just after it.
Closing MS puts its whole channel charge on IN,
opening it between half and all, so the rest is split.} 240 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MH L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 -330 20 -400 {lab=CI}
N 20 -270 20 -240 {lab=BUF}
C {devices/lab_pin.sym} 20 -240 0 0 {name=l6 lab=BUF}
N -40 -300 -20 -300 {lab=gh}
C {devices/lab_pin.sym} -40 -300 0 0 {name=l7 lab=gh}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 lab=VSS}
T {Shunt, minimum size: holds CI at the trim buffer's
output, so CI meets IN within the OTA's offset.
Its charge lands on CI.} -260 -200 0 0 0.2 0.2 {}
T {break-before-make control} -600 -120 0 0 0.3 0.3 {}
T {minimum gates, NOR PMOS at twice the width for the stack} -600 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=MPI1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -30 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -380 0 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} -380 130 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -380 100 0 1 {name=l12 lab=VSS}
N -420 0 -420 50 {}
N -420 50 -420 100 {}
N -380 30 -380 50 {}
N -380 50 -380 70 {}
N -600 50 -420 50 {lab=CAL_EN}
C {sky130_fd_pr/pfet_01v8.sym} -240 0 0 0 {name=MPI2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -240 100 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 -30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} -220 0 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} -220 130 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -220 100 0 1 {name=l16 lab=VSS}
N -260 0 -260 50 {}
N -260 50 -260 100 {}
N -220 30 -220 50 {}
N -220 50 -220 70 {}
N -380 50 -320 50 {lab=en_n}
N -320 50 -260 50 {lab=en_n}
N -320 50 -320 -60 {lab=en_n}
N -320 -60 -80 -60 {lab=en_n}
N -80 -60 -80 0 {lab=en_n}
C {sky130_fd_pr/pfet_01v8.sym} -20 0 0 0 {name=MPS1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -20 80 0 0 {name=MPS2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 200 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 200 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 0 0 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 0 80 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 0 230 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 0 200 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 160 230 0 1 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 160 200 0 1 {name=l23 lab=VSS}
N 0 30 0 50 {}
N 0 110 0 140 {lab=s_on}
N 0 140 0 170 {lab=s_on}
N 0 140 160 140 {lab=s_on}
N 160 140 160 170 {lab=s_on}
N -80 0 -40 0 {lab=en_n}
N -80 0 -80 200 {lab=en_n}
N -80 200 -40 200 {lab=en_n}
C {devices/lab_pin.sym} -40 80 0 0 {name=l24 lab=fb_h}
C {devices/lab_pin.sym} 120 200 0 0 {name=l25 lab=fb_h}
C {sky130_fd_pr/pfet_01v8.sym} 260 90 0 0 {name=MPS3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 190 0 0 {name=MNS3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 60 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 280 90 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 280 220 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 280 190 0 1 {name=l29 lab=VSS}
N 240 90 240 140 {}
N 240 140 240 190 {}
N 280 120 280 140 {}
N 280 140 280 160 {}
N 160 140 240 140 {lab=s_on}
C {sky130_fd_pr/pfet_01v8.sym} 420 90 0 0 {name=MPS4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 190 0 0 {name=MNS4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 60 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 440 90 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 440 220 0 1 {name=l32 lab=VSS}
C {devices/lab_pin.sym} 440 190 0 1 {name=l33 lab=VSS}
N 400 90 400 140 {}
N 400 140 400 190 {}
N 440 120 440 140 {}
N 440 140 440 160 {}
N 280 140 400 140 {lab=s_n}
N 440 140 500 140 {lab=gs}
C {devices/lab_pin.sym} 500 140 0 0 {name=l34 lab=gs}
C {sky130_fd_pr/pfet_01v8.sym} 580 90 0 0 {name=MPS5 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 190 0 0 {name=MNS5 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 60 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 600 90 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 600 220 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 600 190 0 1 {name=l38 lab=VSS}
N 560 90 560 140 {}
N 560 140 560 190 {}
N 600 120 600 140 {}
N 600 140 600 160 {}
N 500 140 560 140 {lab=gs}
C {sky130_fd_pr/pfet_01v8.sym} 740 90 0 0 {name=MPS6 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 190 0 0 {name=MNS6 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 60 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 760 90 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 760 220 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 760 190 0 1 {name=l42 lab=VSS}
N 720 90 720 140 {}
N 720 140 720 190 {}
N 760 120 760 140 {}
N 760 140 760 160 {}
N 600 140 720 140 {lab=gs_n}
N 760 140 820 140 {lab=fb_s}
C {devices/lab_pin.sym} 820 140 0 0 {name=l43 lab=fb_s}
T {long inverters: the next switch
waits about 0.6 ns at ff_hot} 540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 580 280 0 0 {name=MPD L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 380 0 0 {name=MND L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 250 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 600 280 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 600 410 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 600 380 0 1 {name=l47 lab=VSS}
N 560 280 560 330 {}
N 560 330 560 380 {}
N 600 310 600 330 {}
N 600 330 600 350 {}
N 500 140 500 330 {lab=gs}
N 500 330 560 330 {lab=gs}
N 600 330 660 330 {lab=gd}
C {devices/lab_pin.sym} 660 330 0 0 {name=l48 lab=gd}
N -220 50 -160 50 {lab=en}
N -160 50 -160 460 {lab=en}
N -160 460 -80 460 {lab=en}
N -80 460 -80 520 {lab=en}
C {sky130_fd_pr/pfet_01v8.sym} -20 520 0 0 {name=MPH1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -20 600 0 0 {name=MPH2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 720 0 0 {name=MNH1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 720 0 0 {name=MNH2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 0 520 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 0 600 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 0 750 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 0 720 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 160 750 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 160 720 0 1 {name=l55 lab=VSS}
N 0 550 0 570 {}
N 0 630 0 660 {lab=h_on}
N 0 660 0 690 {lab=h_on}
N 0 660 160 660 {lab=h_on}
N 160 660 160 690 {lab=h_on}
N -80 520 -40 520 {lab=en}
N -80 520 -80 720 {lab=en}
N -80 720 -40 720 {lab=en}
C {devices/lab_pin.sym} -40 600 0 0 {name=l56 lab=fb_s}
C {devices/lab_pin.sym} 120 720 0 0 {name=l57 lab=fb_s}
C {sky130_fd_pr/pfet_01v8.sym} 260 610 0 0 {name=MPH3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 260 710 0 0 {name=MNH3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 580 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 280 610 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 280 740 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 280 710 0 1 {name=l61 lab=VSS}
N 240 610 240 660 {}
N 240 660 240 710 {}
N 280 640 280 660 {}
N 280 660 280 680 {}
N 160 660 240 660 {lab=h_on}
C {sky130_fd_pr/pfet_01v8.sym} 420 610 0 0 {name=MPH4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 420 710 0 0 {name=MNH4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 580 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 440 610 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 440 740 0 1 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 440 710 0 1 {name=l65 lab=VSS}
N 400 610 400 660 {}
N 400 660 400 710 {}
N 440 640 440 660 {}
N 440 660 440 680 {}
N 280 660 400 660 {lab=h_n}
N 440 660 500 660 {lab=gh}
C {devices/lab_pin.sym} 500 660 0 0 {name=l66 lab=gh}
C {sky130_fd_pr/pfet_01v8.sym} 580 610 0 0 {name=MPH5 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 710 0 0 {name=MNH5 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 580 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 600 610 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 600 740 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 600 710 0 1 {name=l70 lab=VSS}
N 560 610 560 660 {}
N 560 660 560 710 {}
N 600 640 600 660 {}
N 600 660 600 680 {}
N 500 660 560 660 {lab=gh}
C {sky130_fd_pr/pfet_01v8.sym} 740 610 0 0 {name=MPH6 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 740 710 0 0 {name=MNH6 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 760 580 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 760 610 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 760 740 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 760 710 0 1 {name=l74 lab=VSS}
N 720 610 720 660 {}
N 720 660 720 710 {}
N 760 640 760 660 {}
N 760 660 760 680 {}
N 600 660 720 660 {lab=gh_n}
N 760 660 820 660 {lab=fb_h}
C {devices/lab_pin.sym} 820 660 0 0 {name=l75 lab=fb_h}
C {devices/lab_wire.sym} -330 -400 0 0 {name=l76 sig_type=std_logic lab=plate}
C {devices/lab_wire.sym} -100 -400 0 0 {name=l77 sig_type=std_logic lab=CI}
C {devices/lab_wire.sym} -320 50 0 0 {name=l78 sig_type=std_logic lab=en_n}
C {devices/lab_wire.sym} -160 50 0 0 {name=l79 sig_type=std_logic lab=en}
C {devices/lab_wire.sym} 160 140 0 0 {name=l80 sig_type=std_logic lab=s_on}
C {devices/lab_wire.sym} 280 140 0 0 {name=l81 sig_type=std_logic lab=s_n}
C {devices/lab_wire.sym} 600 140 0 0 {name=l82 sig_type=std_logic lab=gs_n}
C {devices/lab_wire.sym} 160 660 0 0 {name=l83 sig_type=std_logic lab=h_on}
C {devices/lab_wire.sym} 280 660 0 0 {name=l84 sig_type=std_logic lab=h_n}
C {devices/lab_wire.sym} 600 660 0 0 {name=l85 sig_type=std_logic lab=gh_n}
