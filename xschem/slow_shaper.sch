v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Slow shaper} -760 -1060 0 0 0.6 0.6 {}
T {OUT must be wired to FB and BUF to BUF_FB at the level above. CA returns to FB, not OUT, so that breaking that wire also opens the Sallen-Key path.} -760 -1000 0 0 0.25 0.25 {}
T {pole-zero network} -160 -760 0 0 0.3 0.3 {}
T {667k x C1 = 200 ns, the high-gain preamplifier decay} -160 -580 0 1 0.2 0.2 {}
T {0.30 pF, bottom plate on PA as before, the whole load on the preamplifier} 120 -580 0 0 0.2 0.2 {}
T {in series with RPZ at high gain, 0.3 % of it at ss_cold} -180 -480 0 1 0.2 0.2 {}
T {6.65M adds to RPZ for 2.2 us at low gain} 20 -390 0 0 0.2 0.2 {}
T {both ends open at high gain, so the 0.23 pF of RLG stays off X} 0 -300 0 0 0.2 0.2 {}
T {360k: DC gain 0.35 and an 87 ns pole in the default setting} 220 -140 0 0 0.2 0.2 {}
T {on at 150 and 200 ns: DC gain 0.23 as before the modes, so the baseline stays} 460 -140 0 0 0.2 0.2 {}
T {on at 50 ns: pole-zero pole near 17 ns} 760 -140 0 0 0.2 0.2 {}
T {LVT, 0.6 % of R1B at ss_cold} 740 -50 0 0 0.2 0.2 {}
T {CXS keeps the 150 and 200 ns pole-zero pole at the default one} 240 -20 0 0 0.2 0.2 {}
T {wire estimate, X spans the resistor field} 580 -190 0 0 0.2 0.2 {}
T {minimum inverter for GAIN_B} -420 -200 0 0 0.2 0.2 {}
T {input buffer, two stages} 860 -760 0 0 0.3 0.3 {}
T {4 x MBP, 20 uA} 1000 -650 0 0 0.2 0.2 {}
T {weak inversion for noise} 700 -550 0 1 0.2 0.2 {}
T {long loads, low gm and headroom for the pair} 1040 -450 0 1 0.2 0.2 {}
T {6 x MBP, 30 uA, drives RA and the Sallen-Key} 1260 -650 0 0 0.2 0.2 {}
T {second stage, 30 uA} 1280 -450 0 0 0.2 0.2 {}
T {Miller 0.8 pF with a 3k zero resistor} 1360 -430 0 0 0.2 0.2 {}
T {Sallen-Key low pass} 1440 -1000 0 0 0.3 0.3 {}
T {RA0 and RB0 with the default CA and CB: 100 ns} 1110 -680 0 1 0.2 0.2 {}
T {RA1 and RB1 lengthen both poles at 150 and 200 ns} 1080 -770 0 1 0.2 0.2 {}
T {LVT shorts, 0.9 % of RA0 at ss_cold, about 40 fF on Y and Z} 1680 -680 0 1 0.2 0.2 {}
T {divides with RA0 at 100 ns, where the 87 ns pole leaves gain to spare} 1860 -770 0 0 0.2 0.2 {}
T {CA0 and CB0 alone at 50 ns} 1720 -890 0 1 0.2 0.2 {}
T {0.65 pF, on at 100 ns} 2110 -890 0 0 0.2 0.2 {}
T {1.06 pF, on at 150 ns} 2230 -890 0 0 0.2 0.2 {}
T {4.76 pF, on at 200 ns} 2350 -890 0 0 0.2 0.2 {}
T {CA units switch at their FB end, LVT, 0.9 % of RA0 at ss_cold} 2080 -1100 0 0 0.2 0.2 {}
T {1.19 pF, on at 100 ns} 2110 -310 0 0 0.2 0.2 {}
T {0.69 pF, on at 150 ns} 2230 -310 0 0 0.2 0.2 {}
T {0.76 pF, on at 200 ns} 2350 -310 0 0 0.2 0.2 {}
T {CB units switch to VSS at full gate drive, 25 ohm at ss_cold} 2080 -140 0 0 0.2 0.2 {}
T {wire estimates, Y and Z run along the capacitor rows} 1500 -360 0 0 0.2 0.2 {}
T {follower} 2520 -1000 0 0 0.3 0.3 {}
T {13 x MBP, 65 uA} 2640 -810 0 0 0.2 0.2 {}
T {LVT for inputs near 0.45 V at ss_cold, weak inversion} 2100 -710 0 1 0.2 0.2 {}
T {W/L 4 keeps the pair out of triode at ff_hot} 2680 -610 0 1 0.2 0.2 {}
T {5 pF, limits the follower noise band, off at 50 ns} 2940 -590 0 0 0.2 0.2 {}
T {bias} -700 40 0 0 0.3 0.3 {}
T {IB sink, 5 uA} -800 230 0 1 0.2 0.2 {}
T {1:1 copy into MBP} -360 230 0 0 0.2 0.2 {}
T {PMOS reference, unit of the tails} -360 90 0 0 0.2 0.2 {}
T {500k with CPB, filters bias noise below 0.3 MHz} -200 180 0 0 0.2 0.2 {}
T {1 pF to VDD, the tail gates follow the supply} -200 310 0 0 0.2 0.2 {}
T {PEAK decoder} 0 40 0 0 0.3 0.3 {}
T {SHORT is high at 50 and 100 ns, LONG at 150 and 200 ns, S00 to S11 one-hot} 0 620 0 0 0.2 0.2 {}
N -200 -660 -120 -660 {}
N -120 -660 -120 -620 {}
N -120 -660 80 -660 {}
N 80 -660 80 -620 {}
N -120 -560 -120 -540 {}
N -120 -540 -20 -540 {}
N -20 -540 -20 -520 {}
N -20 -460 -20 -430 {}
N -20 -370 -20 -340 {}
N -120 -460 -120 -220 {}
N -20 -280 -20 -220 {}
N 80 -560 80 -220 {}
N 180 -180 180 -220 {}
N 180 -120 180 -90 {}
N 420 -180 420 -220 {}
N 420 -120 420 -90 {}
N 720 -180 720 -220 {}
N 720 -120 720 -90 {}
N 300 -180 300 -220 {}
N 300 -120 300 -90 {}
N -280 -330 -280 -310 {}
N -280 -310 -240 -310 {}
N -320 -360 -340 -360 {}
N -340 -360 -340 -310 {}
N -340 -260 -320 -260 {}
N -380 -310 -340 -310 {}
N 980 -630 980 -610 {}
N 900 -590 900 -610 {}
N 900 -610 980 -610 {}
N 1060 -610 1060 -590 {}
N -120 -220 -20 -220 {}
N 820 -220 820 -560 {}
N 820 -560 860 -560 {}
N 1060 -530 1060 -510 {}
N 1100 -460 1120 -460 {}
N 1120 -460 1120 -510 {}
N 1120 -510 1060 -510 {}
N 1120 -460 1120 -400 {}
N 1120 -400 840 -400 {}
N 840 -400 840 -460 {}
N 840 -460 860 -460 {}
N 900 -530 900 -510 {}
N 1240 -630 1240 -620 {}
N 900 -510 940 -510 {}
N 940 -510 940 -350 {}
N 940 -350 1180 -350 {}
N 1180 -350 1180 -460 {}
N 1180 -460 1200 -460 {}
N 1320 -530 1320 -470 {}
N 1320 -410 1320 -350 {}
N 1320 -350 1180 -350 {}
N 1240 -600 1320 -600 {}
N 1320 -600 1320 -590 {}
N 1240 -620 1400 -620 {}
N 1400 -620 1400 -640 {}
N 1440 -620 1440 -660 {}
N 1440 -720 1440 -735 {}
N 1440 -735 1520 -735 {}
N 1520 -735 1520 -750 {}
N 1440 -810 1440 -840 {}
N 1520 -810 1520 -840 {}
N 1640 -810 1640 -840 {}
N 1640 -750 1640 -735 {}
N 1640 -735 1720 -735 {}
N 1720 -735 1720 -720 {}
N 1640 -660 1640 -600 {}
N 1720 -660 1720 -600 {}
N 1820 -810 1820 -840 {}
N 1820 -750 1820 -720 {}
N 1960 -870 1960 -840 {}
N 1960 -930 1960 -1010 {}
N 2080 -870 2080 -840 {}
N 2080 -990 2080 -1010 {}
N 2200 -870 2200 -840 {}
N 2200 -990 2200 -1010 {}
N 2320 -870 2320 -840 {}
N 2320 -990 2320 -1010 {}
N 1960 -1010 2080 -1010 {}
N 1440 -840 1520 -840 {}
N 1960 -350 1960 -600 {}
N 2080 -350 2080 -600 {}
N 2080 -290 2080 -270 {}
N 2200 -350 2200 -600 {}
N 2200 -290 2200 -270 {}
N 2320 -350 2320 -600 {}
N 2320 -290 2320 -270 {}
N 1640 -600 1720 -600 {}
N 2620 -790 2620 -770 {}
N 2540 -750 2540 -770 {}
N 2540 -770 2620 -770 {}
N 2700 -770 2700 -750 {}
N 2320 -600 2440 -600 {}
N 2440 -600 2440 -720 {}
N 2440 -720 2500 -720 {}
N 2540 -690 2540 -670 {}
N 2500 -620 2480 -620 {}
N 2480 -620 2480 -670 {}
N 2480 -670 2540 -670 {}
N 2480 -620 2480 -560 {}
N 2480 -560 2760 -560 {}
N 2760 -560 2760 -620 {}
N 2760 -620 2740 -620 {}
N 2700 -690 2700 -670 {}
N 2700 -670 2840 -670 {}
N 2840 -670 2900 -670 {}
N 2900 -670 2900 -630 {}
N 2900 -570 2900 -540 {}
N 2320 -1010 2800 -1010 {}
N 2800 -1010 2800 -720 {}
N 2800 -720 2740 -720 {}
N 2800 -1010 2880 -1010 {}
N -700 160 -640 160 {}
N -580 160 -580 190 {}
N -640 160 -640 220 {}
N -640 220 -620 220 {}
N -580 160 -460 160 {}
N -460 160 -460 220 {}
N -460 220 -420 220 {}
N -380 110 -380 120 {}
N -420 80 -440 80 {}
N -440 80 -440 130 {}
N -440 130 -380 130 {}
N -380 120 -240 120 {}
N -240 120 -240 140 {}
N -240 200 -240 230 {}
N -240 230 -160 230 {}
N 100 150 100 170 {}
N 100 170 140 170 {}
N 60 120 40 120 {}
N 40 120 40 170 {}
N 40 220 60 220 {}
N 0 170 40 170 {}
N 100 350 100 370 {}
N 100 370 140 370 {}
N 60 320 40 320 {}
N 40 320 40 370 {}
N 40 420 60 420 {}
N 0 370 40 370 {}
N 100 550 100 570 {}
N 100 570 140 570 {}
N 60 520 40 520 {}
N 40 520 40 570 {}
N 40 620 60 620 {}
N 0 570 40 570 {}
N 340 150 340 170 {}
N 340 230 340 255 {}
N 340 255 460 255 {}
N 460 255 460 280 {}
N 460 255 500 255 {}
N 340 450 340 470 {}
N 340 470 380 470 {}
N 300 420 280 420 {}
N 280 420 280 470 {}
N 280 520 300 520 {}
N 240 470 280 470 {}
N 620 150 620 170 {}
N 620 230 620 255 {}
N 620 255 740 255 {}
N 740 255 740 280 {}
N 740 255 780 255 {}
N 900 150 900 170 {}
N 900 230 900 255 {}
N 900 255 1020 255 {}
N 1020 255 1020 280 {}
N 1020 255 1060 255 {}
N 1180 150 1180 170 {}
N 1180 230 1180 255 {}
N 1180 255 1300 255 {}
N 1300 255 1300 280 {}
N 1300 255 1340 255 {}
N -120 -540 -120 -520 {}
N -280 -310 -280 -290 {}
N -340 -310 -340 -260 {}
N 980 -610 1060 -610 {}
N 720 -220 820 -220 {}
N 420 -220 560 -220 {}
N 180 -220 300 -220 {}
N 80 -220 180 -220 {}
N -20 -220 80 -220 {}
N 1060 -510 1060 -490 {}
N 900 -510 900 -490 {}
N 1240 -600 1240 -490 {}
N 1240 -620 1240 -600 {}
N 1400 -620 1440 -620 {}
N 1440 -735 1440 -750 {}
N 1640 -735 1640 -720 {}
N 2080 -1010 2200 -1010 {}
N 1520 -840 1560 -840 {}
N 1860 -600 1960 -600 {}
N 1720 -600 1860 -600 {}
N 2620 -770 2700 -770 {}
N 2540 -670 2540 -650 {}
N 2700 -670 2700 -650 {}
N -640 160 -580 160 {}
N -380 120 -380 130 {}
N -240 230 -240 270 {}
N 100 170 100 190 {}
N 40 170 40 220 {}
N 100 370 100 390 {}
N 40 370 40 420 {}
N 100 570 100 590 {}
N 40 570 40 620 {}
N 340 255 340 280 {}
N 340 470 340 490 {}
N 280 470 280 520 {}
N 620 255 620 280 {}
N 900 255 900 280 {}
N 1180 255 1180 280 {}
N 560 -220 720 -220 {}
N 300 -220 420 -220 {}
N 2200 -1010 2320 -1010 {}
N 2200 -840 2320 -840 {}
N 1960 -840 2080 -840 {}
N 1560 -840 1640 -840 {}
N 1960 -600 2080 -600 {}
N -380 130 -380 190 {}
N 2080 -840 2200 -840 {}
N 1820 -840 1960 -840 {}
N 1640 -840 1820 -840 {}
N 2080 -600 2200 -600 {}
N 2200 -600 2320 -600 {}
C {devices/iopin.sym} -740 -920 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -740 -880 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -740 -840 0 0 {name=p3 lab=PA}
C {devices/ipin.sym} -740 -800 0 0 {name=p4 lab=VREF}
C {devices/ipin.sym} -740 -760 0 0 {name=p5 lab=GAIN}
C {devices/ipin.sym} -740 -720 0 0 {name=p6 lab=PEAK1}
C {devices/ipin.sym} -740 -680 0 0 {name=p7 lab=PEAK0}
C {devices/opin.sym} -740 -640 0 0 {name=p8 lab=BUF}
C {devices/ipin.sym} -740 -600 0 0 {name=p9 lab=BUF_FB}
C {devices/ipin.sym} -740 -560 0 0 {name=p10 lab=FB}
C {devices/opin.sym} -740 -520 0 0 {name=p11 lab=OUT}
C {devices/ipin.sym} -740 -480 0 0 {name=p12 lab=IB}
C {sky130_fd_pr/res_high_po.sym} -120 -590 0 0 {name=RPZ W=0.35 L=663 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -140 -590 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 80 -590 2 0 {name=C1 model=cap_mim_m3_1 W=12 L=12.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -660 0 0 {name=l15 lab=PA}
C {sky130_fd_pr/nfet_01v8.sym} -140 -490 0 0 {name=MSW L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -160 -490 0 0 {name=l17 lab=GAIN}
C {devices/lab_pin.sym} -120 -490 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -40 -490 0 0 {name=MLA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 -490 0 0 {name=l20 lab=GAIN_B}
C {devices/lab_pin.sym} -20 -490 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -20 -400 0 0 {name=RLG W=0.35 L=6620 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -40 -400 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -40 -310 0 0 {name=MLB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -60 -310 0 0 {name=l25 lab=GAIN_B}
C {devices/lab_pin.sym} -20 -310 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 180 -150 0 0 {name=R1 W=0.35 L=360.31 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -150 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 180 -90 0 0 {name=l29 lab=VREF}
C {sky130_fd_pr/res_high_po.sym} 420 -150 0 0 {name=R1C W=0.35 L=450.63 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -60 0 0 {name=MR1C L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l33 lab=LONG}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l35 lab=VREF}
C {sky130_fd_pr/res_high_po.sym} 720 -150 0 0 {name=R1B W=0.35 L=56.18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -150 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -60 0 0 {name=MR1B L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l39 lab=S00}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l41 lab=VREF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -150 0 0 {name=CXS model=cap_mim_m3_1 W=9.72 L=9.72 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 280 -60 0 0 {name=MCXS L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l44 lab=LONG}
C {devices/lab_pin.sym} 300 -60 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l46 lab=VSS}
C {devices/parax_cap.sym} 560 -210 0 0 {name=Cw_x gnd=VSS value=15f m=1}
C {sky130_fd_pr/pfet_01v8.sym} -300 -360 0 0 {name=MGP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 -260 0 0 {name=MGN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -390 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} -280 -360 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} -280 -230 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} -280 -260 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} -240 -310 0 1 {name=l54 lab=GAIN_B}
C {devices/lab_pin.sym} -380 -310 0 0 {name=l55 lab=GAIN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -660 0 0 {name=MTA L=2 W=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 -660 0 0 {name=l57 lab=PBF}
C {devices/lab_pin.sym} 980 -690 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 980 -660 0 1 {name=l59 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 880 -560 0 0 {name=MA2 L=0.5 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -560 0 1 {name=MA1 L=0.5 W=20 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 -560 0 1 {name=l62 lab=VDD}
C {devices/lab_pin.sym} 1060 -560 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1100 -560 0 1 {name=l64 lab=BUF_FB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -460 0 1 {name=MNA3 L=3.5 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -460 0 0 {name=MNA4 L=3.5 W=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -430 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1060 -460 0 0 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 900 -430 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 900 -460 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 -660 0 0 {name=MOA L=2 W=12 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1200 -660 0 0 {name=l72 lab=PBF}
C {devices/lab_pin.sym} 1240 -690 0 1 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1240 -660 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1220 -460 0 0 {name=MNA5 L=1 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 -430 0 1 {name=l76 lab=VSS}
C {devices/lab_pin.sym} 1240 -460 0 1 {name=l77 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1320 -560 0 0 {name=RZA W=0.35 L=2.04 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -560 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 -440 0 0 {name=CCA model=cap_mim_m3_1 W=19.85 L=19.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -640 0 1 {name=l81 lab=BUF}
C {sky130_fd_pr/res_high_po.sym} 1440 -690 0 0 {name=RA0 W=0.35 L=5.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 -690 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1440 -780 0 0 {name=RA1 W=0.35 L=14.98 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 -780 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -780 0 0 {name=MRAS L=0.15 W=36 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1480 -780 0 0 {name=l87 lab=SHORT}
C {devices/lab_pin.sym} 1520 -780 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1640 -780 0 0 {name=RB0 W=0.35 L=5.51 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 -780 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1640 -690 0 0 {name=RB1 W=0.35 L=14.98 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 -690 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -690 0 0 {name=MRBS L=0.15 W=36 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1680 -690 0 0 {name=l94 lab=SHORT}
C {devices/lab_pin.sym} 1720 -690 0 1 {name=l95 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1820 -780 0 0 {name=RG W=0.35 L=6.69 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -780 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -690 0 0 {name=MRG L=0.15 W=32 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -690 0 0 {name=l99 lab=S01}
C {devices/lab_pin.sym} 1820 -690 0 1 {name=l100 lab=VSS}
C {devices/lab_pin.sym} 1820 -660 0 1 {name=l101 lab=VREF}
C {devices/parax_cap.sym} 1560 -830 0 0 {name=Cw_y gnd=VSS value=10f m=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 -900 2 0 {name=CA0 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 -900 2 0 {name=CA1 model=cap_mim_m3_1 W=17.88 L=17.88 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2060 -960 0 0 {name=MCA1 L=0.15 W=36 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2040 -960 0 0 {name=l106 lab=S01}
C {devices/lab_pin.sym} 2080 -960 0 1 {name=l107 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -900 2 0 {name=CA2 model=cap_mim_m3_1 W=22.89 L=22.89 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2180 -960 0 0 {name=MCA2 L=0.15 W=36 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2160 -960 0 0 {name=l110 lab=S10}
C {devices/lab_pin.sym} 2200 -960 0 1 {name=l111 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 -900 2 0 {name=CA3 model=cap_mim_m3_1 W=48.65 L=48.65 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -960 0 0 {name=MCA3 L=0.15 W=36 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2280 -960 0 0 {name=l114 lab=S11}
C {devices/lab_pin.sym} 2320 -960 0 1 {name=l115 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 -320 0 0 {name=CB0 model=cap_mim_m3_1 W=12.29 L=12.29 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1960 -290 0 1 {name=l117 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 -320 0 0 {name=CB1 model=cap_mim_m3_1 W=24.25 L=24.25 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2060 -240 0 0 {name=MCB1 L=0.15 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 -240 0 0 {name=l120 lab=S01}
C {devices/lab_pin.sym} 2080 -240 0 1 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 2080 -210 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 -320 0 0 {name=CB2 model=cap_mim_m3_1 W=18.43 L=18.43 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -240 0 0 {name=MCB2 L=0.15 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2160 -240 0 0 {name=l125 lab=S10}
C {devices/lab_pin.sym} 2200 -240 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 2200 -210 0 1 {name=l127 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 -320 0 0 {name=CB3 model=cap_mim_m3_1 W=19.36 L=19.36 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -240 0 0 {name=MCB3 L=0.15 W=32 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -240 0 0 {name=l130 lab=S11}
C {devices/lab_pin.sym} 2320 -240 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 2320 -210 0 1 {name=l132 lab=VSS}
C {devices/parax_cap.sym} 1860 -590 0 0 {name=Cw_z gnd=VSS value=10f m=1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -820 0 0 {name=MTB L=2 W=26 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2580 -820 0 0 {name=l135 lab=PBF}
C {devices/lab_pin.sym} 2620 -850 0 1 {name=l136 lab=VDD}
C {devices/lab_pin.sym} 2620 -820 0 1 {name=l137 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2520 -720 0 0 {name=MB1 L=1 W=120 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2720 -720 0 1 {name=MB2 L=1 W=120 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2540 -720 0 1 {name=l140 lab=VDD}
C {devices/lab_pin.sym} 2700 -720 0 0 {name=l141 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2520 -620 0 0 {name=MNB3 L=3 W=12 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 -620 0 1 {name=MNB4 L=3 W=12 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2540 -590 0 1 {name=l144 lab=VSS}
C {devices/lab_pin.sym} 2540 -620 0 1 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 2700 -590 0 0 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 2700 -620 0 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 2840 -670 0 1 {name=l148 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 -600 0 0 {name=COUT model=cap_mim_m3_1 W=49.85 L=49.85 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -510 0 0 {name=MCOUT L=0.15 W=64 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2860 -510 0 0 {name=l151 lab=S00B}
C {devices/lab_pin.sym} 2900 -480 0 1 {name=l152 lab=VSS}
C {devices/lab_pin.sym} 2900 -510 0 1 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 2880 -1010 0 1 {name=l154 lab=FB}
C {sky130_fd_pr/nfet_01v8.sym} -600 220 0 0 {name=MBI1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -400 220 0 0 {name=MBI2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 250 0 1 {name=l157 lab=VSS}
C {devices/lab_pin.sym} -580 220 0 1 {name=l158 lab=VSS}
C {devices/lab_pin.sym} -380 250 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} -380 220 0 1 {name=l160 lab=VSS}
C {devices/lab_pin.sym} -700 160 0 0 {name=l161 lab=IB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 80 0 0 {name=MBP L=2 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 50 0 1 {name=l163 lab=VDD}
C {devices/lab_pin.sym} -380 80 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} -240 170 0 0 {name=RPB W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -260 170 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 300 0 0 {name=CPB model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -240 330 0 1 {name=l168 lab=VDD}
C {devices/lab_pin.sym} -160 230 0 1 {name=l169 lab=PBF}
C {sky130_fd_pr/pfet_01v8.sym} 80 120 0 0 {name=I1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 220 0 0 {name=I1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 90 0 1 {name=l172 lab=VDD}
C {devices/lab_pin.sym} 100 120 0 1 {name=l173 lab=VDD}
C {devices/lab_pin.sym} 100 250 0 1 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 100 220 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 140 170 0 1 {name=l176 lab=SHORT}
C {devices/lab_pin.sym} 0 170 0 0 {name=l177 lab=PEAK1}
C {sky130_fd_pr/pfet_01v8.sym} 80 320 0 0 {name=I0P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 420 0 0 {name=I0N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 290 0 1 {name=l180 lab=VDD}
C {devices/lab_pin.sym} 100 320 0 1 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 100 450 0 1 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 100 420 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 140 370 0 1 {name=l184 lab=N0}
C {devices/lab_pin.sym} 0 370 0 0 {name=l185 lab=PEAK0}
C {sky130_fd_pr/pfet_01v8.sym} 80 520 0 0 {name=I2P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 80 620 0 0 {name=I2N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 100 490 0 1 {name=l188 lab=VDD}
C {devices/lab_pin.sym} 100 520 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 100 650 0 1 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 100 620 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 140 570 0 1 {name=l192 lab=LONG}
C {devices/lab_pin.sym} 0 570 0 0 {name=l193 lab=SHORT}
C {sky130_fd_pr/pfet_01v8.sym} 320 120 0 0 {name=G00PA L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 320 200 0 0 {name=G00PB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 310 0 0 {name=G00NA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 310 0 0 {name=G00NB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 90 0 1 {name=l198 lab=VDD}
C {devices/lab_pin.sym} 340 120 0 1 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 340 200 0 1 {name=l200 lab=VDD}
C {devices/lab_pin.sym} 340 340 0 1 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 340 310 0 1 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 460 340 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 460 310 0 1 {name=l204 lab=VSS}
C {devices/lab_pin.sym} 500 255 0 1 {name=l205 lab=S00}
C {devices/lab_pin.sym} 300 120 0 0 {name=l206 lab=PEAK1}
C {devices/lab_pin.sym} 300 310 0 0 {name=l207 lab=PEAK1}
C {devices/lab_pin.sym} 300 200 0 0 {name=l208 lab=PEAK0}
C {devices/lab_pin.sym} 420 310 0 0 {name=l209 lab=PEAK0}
C {sky130_fd_pr/pfet_01v8.sym} 320 420 0 0 {name=I3P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 320 520 0 0 {name=I3N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 390 0 1 {name=l212 lab=VDD}
C {devices/lab_pin.sym} 340 420 0 1 {name=l213 lab=VDD}
C {devices/lab_pin.sym} 340 550 0 1 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 340 520 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 380 470 0 1 {name=l216 lab=S00B}
C {devices/lab_pin.sym} 240 470 0 0 {name=l217 lab=S00}
C {sky130_fd_pr/pfet_01v8.sym} 600 120 0 0 {name=G01PA L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=G01PB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 310 0 0 {name=G01NA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 310 0 0 {name=G01NB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 90 0 1 {name=l222 lab=VDD}
C {devices/lab_pin.sym} 620 120 0 1 {name=l223 lab=VDD}
C {devices/lab_pin.sym} 620 200 0 1 {name=l224 lab=VDD}
C {devices/lab_pin.sym} 620 340 0 1 {name=l225 lab=VSS}
C {devices/lab_pin.sym} 620 310 0 1 {name=l226 lab=VSS}
C {devices/lab_pin.sym} 740 340 0 1 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 740 310 0 1 {name=l228 lab=VSS}
C {devices/lab_pin.sym} 780 255 0 1 {name=l229 lab=S01}
C {devices/lab_pin.sym} 580 120 0 0 {name=l230 lab=PEAK1}
C {devices/lab_pin.sym} 580 310 0 0 {name=l231 lab=PEAK1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l232 lab=N0}
C {devices/lab_pin.sym} 700 310 0 0 {name=l233 lab=N0}
C {sky130_fd_pr/pfet_01v8.sym} 880 120 0 0 {name=G10PA L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 200 0 0 {name=G10PB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 310 0 0 {name=G10NA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 310 0 0 {name=G10NB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 90 0 1 {name=l238 lab=VDD}
C {devices/lab_pin.sym} 900 120 0 1 {name=l239 lab=VDD}
C {devices/lab_pin.sym} 900 200 0 1 {name=l240 lab=VDD}
C {devices/lab_pin.sym} 900 340 0 1 {name=l241 lab=VSS}
C {devices/lab_pin.sym} 900 310 0 1 {name=l242 lab=VSS}
C {devices/lab_pin.sym} 1020 340 0 1 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 1020 310 0 1 {name=l244 lab=VSS}
C {devices/lab_pin.sym} 1060 255 0 1 {name=l245 lab=S10}
C {devices/lab_pin.sym} 860 120 0 0 {name=l246 lab=SHORT}
C {devices/lab_pin.sym} 860 310 0 0 {name=l247 lab=SHORT}
C {devices/lab_pin.sym} 860 200 0 0 {name=l248 lab=PEAK0}
C {devices/lab_pin.sym} 980 310 0 0 {name=l249 lab=PEAK0}
C {sky130_fd_pr/pfet_01v8.sym} 1160 120 0 0 {name=G11PA L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1160 200 0 0 {name=G11PB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 310 0 0 {name=G11NA L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1280 310 0 0 {name=G11NB L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 90 0 1 {name=l254 lab=VDD}
C {devices/lab_pin.sym} 1180 120 0 1 {name=l255 lab=VDD}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l256 lab=VDD}
C {devices/lab_pin.sym} 1180 340 0 1 {name=l257 lab=VSS}
C {devices/lab_pin.sym} 1180 310 0 1 {name=l258 lab=VSS}
C {devices/lab_pin.sym} 1300 340 0 1 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 1300 310 0 1 {name=l260 lab=VSS}
C {devices/lab_pin.sym} 1340 255 0 1 {name=l261 lab=S11}
C {devices/lab_pin.sym} 1140 120 0 0 {name=l262 lab=SHORT}
C {devices/lab_pin.sym} 1140 310 0 0 {name=l263 lab=SHORT}
C {devices/lab_pin.sym} 1140 200 0 0 {name=l264 lab=N0}
C {devices/lab_pin.sym} 1260 310 0 0 {name=l265 lab=N0}
