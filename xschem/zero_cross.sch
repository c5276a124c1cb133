v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -520 0 -520 50 {lab=TMODE}
N -520 50 -520 100 {lab=TMODE}
N -480 30 -480 50 {lab=tmode_n}
N -480 50 -480 70 {lab=tmode_n}
N -280 30 -280 90 {lab=ib_in}
N -280 90 -280 120 {lab=ib_in}
N -320 90 -320 150 {lab=ib_in}
N -320 90 -280 90 {lab=ib_in}
N -280 380 -280 420 {lab=pb}
N -280 420 -280 470 {lab=pb}
N -320 350 -320 420 {lab=pb}
N -320 420 -280 420 {lab=pb}
N 260 100 260 130 {lab=d}
N 260 100 360 100 {lab=d}
N 360 100 440 100 {lab=d}
N 440 100 480 100 {lab=d}
N 360 100 360 130 {lab=d}
N 590 -70 590 30 {lab=t1}
N 520 30 550 30 {lab=t1}
N 550 30 590 30 {lab=t1}
N 590 30 660 30 {lab=t1}
N 660 30 690 30 {lab=t1}
N 520 30 520 70 {lab=t1}
N 660 30 660 70 {lab=t1}
N 520 100 550 100 {lab=t1}
N 550 30 550 100 {lab=t1}
N 660 100 690 100 {lab=t1}
N 690 30 690 100 {lab=t1}
N 520 130 520 180 {lab=o1a}
N 520 180 520 250 {lab=o1a}
N 660 130 660 200 {lab=o1b}
N 660 200 660 250 {lab=o1b}
N 520 180 840 180 {lab=o1a}
N 840 100 840 180 {lab=o1a}
N 840 100 880 100 {lab=o1a}
N 660 200 1000 200 {lab=o1b}
N 1000 100 1000 200 {lab=o1b}
N 1000 100 1020 100 {lab=o1b}
N 990 -70 990 30 {lab=t2}
N 920 30 950 30 {lab=t2}
N 950 30 990 30 {lab=t2}
N 990 30 1060 30 {lab=t2}
N 1060 30 1090 30 {lab=t2}
N 920 30 920 70 {lab=t2}
N 1060 30 1060 70 {lab=t2}
N 920 100 950 100 {lab=t2}
N 950 30 950 100 {lab=t2}
N 1060 100 1090 100 {lab=t2}
N 1090 30 1090 100 {lab=t2}
N 920 130 920 180 {lab=o2a}
N 920 180 920 250 {lab=o2a}
N 1060 130 1060 200 {lab=o2b}
N 1060 200 1060 250 {lab=o2b}
N 920 180 1240 180 {lab=o2a}
N 1240 100 1240 180 {lab=o2a}
N 1240 100 1280 100 {lab=o2a}
N 1060 200 1400 200 {lab=o2b}
N 1400 100 1400 200 {lab=o2b}
N 1400 100 1420 100 {lab=o2b}
N 1390 -70 1390 30 {lab=t3}
N 1320 30 1350 30 {lab=t3}
N 1350 30 1390 30 {lab=t3}
N 1390 30 1460 30 {lab=t3}
N 1460 30 1490 30 {lab=t3}
N 1320 30 1320 70 {lab=t3}
N 1460 30 1460 70 {lab=t3}
N 1320 100 1350 100 {lab=t3}
N 1350 30 1350 100 {lab=t3}
N 1460 100 1490 100 {lab=t3}
N 1490 30 1490 100 {lab=t3}
N 1320 130 1320 180 {lab=o3a}
N 1320 180 1320 250 {lab=o3a}
N 1460 130 1460 200 {lab=o3b}
N 1460 200 1460 250 {lab=o3b}
N 1320 180 1640 180 {lab=o3a}
N 1640 100 1640 180 {lab=o3a}
N 1640 100 1680 100 {lab=o3a}
N 1460 200 1800 200 {lab=o3b}
N 1800 100 1800 200 {lab=o3b}
N 1800 100 1820 100 {lab=o3b}
N 1790 -70 1790 30 {lab=t4}
N 1720 30 1750 30 {lab=t4}
N 1750 30 1790 30 {lab=t4}
N 1790 30 1860 30 {lab=t4}
N 1860 30 1890 30 {lab=t4}
N 1720 30 1720 70 {lab=t4}
N 1860 30 1860 70 {lab=t4}
N 1720 100 1750 100 {lab=t4}
N 1750 30 1750 100 {lab=t4}
N 1860 100 1890 100 {lab=t4}
N 1890 30 1890 100 {lab=t4}
N 1720 130 1720 180 {lab=o4a}
N 1720 180 1720 250 {lab=o4a}
N 1860 130 1860 200 {lab=o4b}
N 1860 200 1860 250 {lab=o4b}
N 1720 180 1960 180 {lab=o4a}
N 1860 200 1960 200 {lab=o4b}
N 2290 -70 2290 30 {lab=td}
N 2220 30 2250 30 {lab=td}
N 2250 30 2290 30 {lab=td}
N 2290 30 2360 30 {lab=td}
N 2360 30 2390 30 {lab=td}
N 2220 30 2220 70 {lab=td}
N 2360 30 2360 70 {lab=td}
N 2220 100 2250 100 {lab=td}
N 2250 30 2250 100 {lab=td}
N 2360 100 2390 100 {lab=td}
N 2390 30 2390 100 {lab=td}
N 2220 130 2220 190 {lab=od}
N 2220 190 2220 250 {lab=od}
N 2360 130 2360 220 {lab=md}
N 2360 220 2360 250 {lab=md}
N 2180 280 2180 350 {lab=md}
N 2180 350 2300 350 {lab=md}
N 2300 280 2300 350 {lab=md}
N 2300 280 2320 280 {lab=md}
N 2300 220 2300 280 {lab=md}
N 2300 220 2360 220 {lab=md}
N 2570 130 2570 190 {lab=oc}
N 2570 190 2570 250 {lab=oc}
N 2220 190 2440 190 {lab=od}
N 2440 190 2500 190 {lab=od}
N 2500 190 2500 280 {lab=od}
N 2500 280 2530 280 {lab=od}
N 2570 190 2650 190 {lab=oc}
N 2650 190 2870 190 {lab=oc}
N 2870 190 2870 250 {lab=oc}
N 2870 190 3000 190 {lab=oc}
N 2290 480 2290 500 {lab=tz0}
N 2290 560 2290 580 {lab=tz1}
N 2290 640 2290 660 {lab=tz2}
N 2290 720 2290 740 {lab=tz3}
N 2250 450 2250 530 {lab=pb}
N 2250 530 2250 610 {lab=pb}
N 2250 610 2250 690 {lab=pb}
N 2250 690 2250 770 {lab=pb}
N 2290 800 2290 860 {lab=tz}
N 2220 860 2250 860 {lab=tz}
N 2250 860 2290 860 {lab=tz}
N 2290 860 2360 860 {lab=tz}
N 2360 860 2390 860 {lab=tz}
N 2220 860 2220 900 {lab=tz}
N 2360 860 2360 900 {lab=tz}
N 2220 930 2250 930 {lab=tz}
N 2250 860 2250 930 {lab=tz}
N 2360 930 2390 930 {lab=tz}
N 2390 860 2390 930 {lab=tz}
N 2220 960 2220 1030 {lab=mz}
N 2220 1030 2220 1080 {lab=mz}
N 2360 960 2360 1030 {lab=AZO}
N 2360 1030 2360 1080 {lab=AZO}
N 2180 1110 2180 1180 {lab=mz}
N 2180 1180 2300 1180 {lab=mz}
N 2300 1110 2300 1180 {lab=mz}
N 2300 1110 2320 1110 {lab=mz}
N 2140 1110 2180 1110 {lab=mz}
N 2140 1030 2140 1110 {lab=mz}
N 2140 1030 2220 1030 {lab=mz}
N 2360 1030 2600 1030 {lab=AZO}
N 2600 1030 2870 1030 {lab=AZO}
N 2870 1030 2870 1080 {lab=AZO}
N 2600 1030 2600 1080 {lab=AZO}
N 2870 1030 3000 1030 {lab=AZO}
N 3130 350 3130 400 {lab=LE}
N 3130 400 3130 450 {lab=LE}
N 3170 380 3170 400 {lab=le_n}
N 3170 400 3170 420 {lab=le_n}
N 3420 -120 3420 -60 {lab=arm_n}
N 3420 -60 3720 -60 {lab=arm_n}
N 3720 -60 4020 -60 {lab=arm_n}
N 4020 -120 4020 -60 {lab=arm_n}
N 3720 -120 3720 -60 {lab=arm_n}
N 3420 -60 3420 10 {lab=arm_n}
N 3420 70 3420 100 {lab=a1}
N 3420 160 3420 190 {lab=a2}
N 3720 -60 3720 -10 {lab=arm_n}
N 3720 -10 3750 -10 {lab=arm_n}
N 3750 -10 3750 30 {lab=arm_n}
N 4020 -60 4120 -60 {lab=arm_n}
N 3420 450 3420 480 {lab=cons}
N 3420 480 3420 510 {lab=cons}
N 3730 430 3730 480 {lab=cons}
N 3730 480 3730 530 {lab=cons}
N 3770 460 3770 480 {lab=cons_n}
N 3770 480 3770 500 {lab=cons_n}
N 3420 480 3600 480 {lab=cons}
N 3600 480 3730 480 {lab=cons}
N 4030 430 4030 480 {lab=cons_n}
N 4030 480 4030 530 {lab=cons_n}
N 4070 460 4070 480 {lab=cons}
N 4070 480 4070 500 {lab=cons}
N 3770 480 3900 480 {lab=cons_n}
N 3900 480 4030 480 {lab=cons_n}
N 4070 480 4200 480 {lab=cons}
N 4200 480 4200 700 {lab=cons}
N 3600 700 4200 700 {lab=cons}
N 3600 480 3600 700 {lab=cons}
N 4180 -110 4180 -60 {lab=arm_n}
N 4180 -60 4180 -10 {lab=arm_n}
N 4220 -80 4220 -60 {lab=arm}
N 4220 -60 4220 -40 {lab=arm}
N 4120 -60 4140 -60 {lab=arm_n}
N 4140 -60 4180 -60 {lab=arm_n}
N 4220 -60 4350 -60 {lab=arm}
N 4350 -150 4350 -60 {lab=arm}
N 4350 -150 4430 -150 {lab=arm}
N 4350 -60 4350 40 {lab=arm}
N 4350 40 4430 40 {lab=arm}
N 4470 -120 4470 -60 {lab=arm_d_n}
N 4470 -60 4470 10 {lab=arm_d_n}
N 4470 70 4470 150 {lab=kx}
N 4470 -60 4650 -60 {lab=arm_d_n}
N 4650 -60 4650 -20 {lab=arm_d_n}
N 4830 -110 4830 -60 {lab=arm_d_n}
N 4830 -60 4830 -10 {lab=arm_d_n}
N 4870 -80 4870 -60 {lab=arm_d}
N 4870 -60 4870 -40 {lab=arm_d}
N 4650 -60 4830 -60 {lab=arm_d_n}
N 5030 -110 5030 -60 {lab=arm_d}
N 5030 -60 5030 -10 {lab=arm_d}
N 5070 -80 5070 -60 {lab=arm_q_n}
N 5070 -60 5070 -40 {lab=arm_q_n}
N 4870 -60 5030 -60 {lab=arm_d}
N 5320 -120 5320 -90 {lab=s_x}
N 5320 -30 5320 0 {lab=set}
N 5320 0 5320 30 {lab=set}
N 5320 0 5520 0 {lab=set}
N 5520 0 5520 30 {lab=set}
N 5070 -60 5250 -60 {lab=arm_q_n}
N 5250 -150 5250 -60 {lab=arm_q_n}
N 5250 -150 5280 -150 {lab=arm_q_n}
N 5250 -60 5250 60 {lab=arm_q_n}
N 5250 60 5280 60 {lab=arm_q_n}
N 5520 0 5690 0 {lab=set}
N 5690 0 5690 60 {lab=set}
N 5690 60 5730 60 {lab=set}
N 5770 -120 5770 -60 {lab=x_n}
N 5770 -60 5770 30 {lab=x_n}
N 6070 -120 6070 -60 {lab=x_n}
N 5770 -60 6070 -60 {lab=x_n}
N 6070 -60 6300 -60 {lab=x_n}
N 6300 -60 6300 30 {lab=x_n}
N 6480 -110 6480 -60 {lab=x_n}
N 6480 -60 6480 -10 {lab=x_n}
N 6520 -80 6520 -60 {lab=y}
N 6520 -60 6520 -40 {lab=y}
N 6300 -60 6400 -60 {lab=x_n}
N 6400 -60 6480 -60 {lab=x_n}
N 6630 -110 6630 -60 {lab=y}
N 6630 -60 6630 -10 {lab=y}
N 6670 -80 6670 -60 {lab=y_b}
N 6670 -60 6670 -40 {lab=y_b}
N 6520 -60 6560 -60 {lab=y}
N 6560 -60 6630 -60 {lab=y}
N 6670 -60 6750 -60 {lab=y_b}
N 6420 430 6420 460 {lab=n1}
N 6420 460 6670 460 {lab=n1}
N 6670 430 6670 460 {lab=n1}
N 6420 460 6420 500 {lab=n1}
N 6420 560 6420 600 {lab=mn1_x}
N 6380 400 6380 465 {lab=LE}
N 6380 465 6380 530 {lab=LE}
N 6340 630 6380 630 {lab=tmode_n}
N 6340 630 6340 690 {lab=tmode_n}
N 6340 690 6600 690 {lab=tmode_n}
N 6600 400 6600 690 {lab=tmode_n}
N 6600 400 6630 400 {lab=tmode_n}
N 6420 880 6420 910 {lab=n2}
N 6420 910 6670 910 {lab=n2}
N 6670 880 6670 910 {lab=n2}
N 6420 910 6420 950 {lab=n2}
N 6420 1010 6420 1050 {lab=mn2_x}
N 6380 850 6380 915 {lab=y}
N 6380 915 6380 980 {lab=y}
N 6340 1080 6380 1080 {lab=TMODE}
N 6340 1080 6340 1140 {lab=TMODE}
N 6340 1140 6600 1140 {lab=TMODE}
N 6600 850 6600 1140 {lab=TMODE}
N 6600 850 6630 850 {lab=TMODE}
N 6920 630 6920 660 {lab=TRIG}
N 6920 660 7170 660 {lab=TRIG}
N 7170 630 7170 660 {lab=TRIG}
N 6920 660 6920 700 {lab=TRIG}
N 6920 760 6920 800 {lab=mo_x}
N 6880 600 6880 665 {lab=n1}
N 6880 665 6880 730 {lab=n1}
N 6840 830 6880 830 {lab=n2}
N 6840 830 6840 890 {lab=n2}
N 6840 890 7100 890 {lab=n2}
N 7100 600 7100 890 {lab=n2}
N 7100 600 7130 600 {lab=n2}
N 6670 460 6800 460 {lab=n1}
N 6800 460 6800 665 {lab=n1}
N 6800 665 6880 665 {lab=n1}
N 6670 910 6750 910 {lab=n2}
N 6750 890 6750 910 {lab=n2}
N 6750 890 6840 890 {lab=n2}
N 7170 660 7300 660 {lab=TRIG}
T {Zero-cross trigger} -700 -760 0 0 0.6 0.6 {}
T {TRIG follows LE while TMODE is low, and zero_cross draws no current. With TMODE high, LE arms a latch, FAST differentiated by CCR and RCR sets it} -700 -700 0 0 0.25 0.25 {}
T {as it falls through its rest level after the peak, and TRIG stays high for about 40 ns. AZO must be wired to AZI at the level above: the loop} -700 -675 0 0 0.25 0.25 {}
T {through MZA and MZB holds the comparator balanced at rest, so its input offset costs no walk. The blanking CK delays the arm by about} -700 -650 0 0 0.25 0.25 {}
T {10 ns, so that a large pulse, whose LE comes early, cannot fire on the comparator still at rest.} -700 -625 0 0 0.25 0.25 {}
C {devices/iopin.sym} -680 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -680 -520 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -680 -480 0 0 {name=p3 lab=FAST}
C {devices/ipin.sym} -680 -440 0 0 {name=p4 lab=VTH}
C {devices/ipin.sym} -680 -400 0 0 {name=p5 lab=LE}
C {devices/ipin.sym} -680 -360 0 0 {name=p6 lab=TMODE}
C {devices/ipin.sym} -680 -320 0 0 {name=p7 lab=IB}
C {devices/opin.sym} -680 -280 0 0 {name=p8 lab=AZO}
C {devices/ipin.sym} -680 -240 0 0 {name=p9 lab=AZI}
C {devices/opin.sym} -680 -200 0 0 {name=p10 lab=TRIG}
T {bias} -600 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 0 0 0 {name=MTIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {TMODE inverter} -460 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 100 0 0 {name=MTIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -480 0 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -480 130 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -480 100 0 1 {name=l4 lab=VSS}
C {devices/lab_pin.sym} -520 50 0 0 {name=l5 lab=TMODE}
C {devices/lab_pin.sym} -480 50 0 1 {name=l6 lab=tmode_n}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=MBS L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {opens IB while TMODE is low} -260 5 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l7 lab=IB}
C {devices/lab_pin.sym} -320 0 0 0 {name=l8 lab=TMODE}
C {devices/lab_pin.sym} -280 0 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 150 0 0 {name=MB1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {IB sink, 2.5 uA} -260 155 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 180 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} -280 150 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} -320 90 0 0 {name=l12 lab=ib_in}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MBOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {holds the NMOS bias off} 40 155 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 120 0 1 {name=l13 lab=ib_in}
C {devices/lab_pin.sym} -20 150 0 0 {name=l14 lab=tmode_n}
C {devices/lab_pin.sym} 20 180 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 150 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 350 0 0 {name=MB3 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {PMOS reference, 2.5 uA a um of W at L 1 um} -260 355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -280 320 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -280 350 0 1 {name=l18 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 500 0 0 {name=MB2 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {copy of MB1 into MB3} -260 505 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -320 500 0 0 {name=l19 lab=ib_in}
C {devices/lab_pin.sym} -280 530 0 1 {name=l20 lab=VSS}
C {devices/lab_pin.sym} -280 500 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} -320 420 0 0 {name=l22 lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=MBPOFF L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {holds the PMOS bias off} 40 355 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 380 0 1 {name=l23 lab=pb}
C {devices/lab_pin.sym} -20 350 0 0 {name=l24 lab=TMODE}
C {devices/lab_pin.sym} 20 320 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 20 350 0 1 {name=l26 lab=VDD}
T {differentiator} 200 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 160 0 0 {name=CCR model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
T {0.14 pF, bottom plate on FAST} 180 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 260 190 0 0 {name=l27 lab=FAST}
C {sky130_fd_pr/res_high_po.sym} 360 160 0 0 {name=RCR W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
T {about 70 kohm, 11 ns with CCR and the pair:} 380 165 0 0 0.2 0.2 {}
T {D falls through VTH about 10 ns after the FAST peak} 380 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 360 190 0 0 {name=l28 lab=VTH}
C {devices/lab_pin.sym} 340 160 0 0 {name=l29 lab=VSS}
C {devices/lab_wire.sym} 440 100 0 0 {name=l30 sig_type=std_logic lab=d}
T {preamplifier, four stages of gain 4 to 5} 500 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 570 -100 0 0 {name=MT1 L=1 W=2.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {tail 6 uA, 2.4 x MB3} 610 -95 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 550 -100 0 0 {name=l31 lab=pb}
C {devices/lab_pin.sym} 590 -130 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 590 -100 0 1 {name=l33 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 100 0 0 {name=M1A L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W 8 um for low noise, the loop cancels its offset} 480 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 100 0 0 {name=M1B L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 520 280 0 0 {name=R1A W=0.35 L=147 model=res_high_po spiceprefix=X mult=1}
T {about 140 kohm, 3 uA a side: 0.42 V for the next pair} 480 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 660 280 0 0 {name=R1B W=0.35 L=147 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 310 0 0 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 500 280 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 660 310 0 0 {name=l36 lab=VSS}
C {devices/lab_pin.sym} 640 280 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 0 {name=l38 lab=AZI}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 970 -100 0 0 {name=MT2 L=1 W=2.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {tail 6 uA} 1010 -95 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 950 -100 0 0 {name=l39 lab=pb}
C {devices/lab_pin.sym} 990 -130 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 990 -100 0 1 {name=l41 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 100 0 0 {name=M2A L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W 4 um, a light load on the stage before} 880 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 100 0 0 {name=M2B L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 920 280 0 0 {name=R2A W=0.35 L=147 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1060 280 0 0 {name=R2B W=0.35 L=147 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 920 310 0 0 {name=l42 lab=VSS}
C {devices/lab_pin.sym} 900 280 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1060 310 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1040 280 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1370 -100 0 0 {name=MT3 L=1 W=2.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {tail 6 uA} 1410 -95 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1350 -100 0 0 {name=l46 lab=pb}
C {devices/lab_pin.sym} 1390 -130 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1390 -100 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 100 0 0 {name=M3A L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W 4 um, a light load on the stage before} 1280 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 100 0 0 {name=M3B L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1320 280 0 0 {name=R3A W=0.35 L=147 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1460 280 0 0 {name=R3B W=0.35 L=147 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 310 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1300 280 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1460 310 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1440 280 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1770 -100 0 0 {name=MT4 L=1 W=2.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {tail 6 uA} 1810 -95 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1750 -100 0 0 {name=l53 lab=pb}
C {devices/lab_pin.sym} 1790 -130 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1790 -100 0 1 {name=l55 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 100 0 0 {name=M4A L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W 4 um, a light load on the stage before} 1680 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 100 0 0 {name=M4B L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1720 280 0 0 {name=R4A W=0.35 L=147 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1860 280 0 0 {name=R4B W=0.35 L=147 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1720 310 0 0 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 1700 280 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1860 310 0 0 {name=l58 lab=VSS}
C {devices/lab_pin.sym} 1840 280 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1960 180 0 1 {name=l60 lab=o4a}
C {devices/lab_pin.sym} 1960 200 0 1 {name=l61 lab=o4b}
T {D falls through AZI: o4a falls below o4b} 1700 430 0 0 0.2 0.2 {}
T {decision} 2200 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2270 -100 0 0 {name=MTD L=1 W=2.4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {tail 6 uA} 2310 -95 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2250 -100 0 0 {name=l62 lab=pb}
C {devices/lab_pin.sym} 2290 -130 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 2290 -100 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 100 0 0 {name=MDB L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {small pair and mirror, fast swing at od} 2180 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 100 0 0 {name=MDA L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l65 lab=o4a}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l66 lab=o4b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 280 0 0 {name=MNDB L=0.25 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {LVT mirror, L 0.25 um} 2180 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 280 0 0 {name=MNDA L=0.25 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 310 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 2220 280 0 1 {name=l68 lab=VSS}
C {devices/lab_pin.sym} 2360 310 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 2360 280 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2550 100 0 0 {name=MTC L=1 W=1.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {3 uA, half the tail, so oc trips at balance} 2590 105 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2530 100 0 0 {name=l71 lab=pb}
C {devices/lab_pin.sym} 2570 70 0 1 {name=l72 lab=VDD}
C {devices/lab_pin.sym} 2570 100 0 1 {name=l73 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2550 280 0 0 {name=MNC L=0.25 W=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {matched to MNDB} 2590 285 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2570 310 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 2570 280 0 1 {name=l75 lab=VSS}
C {devices/lab_wire.sym} 2440 190 0 0 {name=l76 sig_type=std_logic lab=od}
C {sky130_fd_pr/nfet_01v8.sym} 2850 280 0 0 {name=MOCOFF L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {oc low while TMODE is low} 2890 285 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2830 280 0 0 {name=l77 lab=tmode_n}
C {devices/lab_pin.sym} 2870 310 0 1 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 2870 280 0 1 {name=l79 lab=VSS}
C {devices/lab_wire.sym} 2650 190 0 0 {name=l80 sig_type=std_logic lab=oc}
C {devices/lab_pin.sym} 3000 190 0 1 {name=l81 lab=oc}
T {oc falls when D has crossed} 2800 150 0 0 0.2 0.2 {}
T {offset loop: holds o4a and o4b equal at rest} 2200 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2270 450 0 0 {name=MTZ0 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {five in series, 10 nA: the loop slews at 2.5 mV/us, so a pulse moves AZO by under 0.1 mV} 2310 455 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2290 450 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 2290 420 0 1 {name=l83 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2270 530 0 0 {name=MTZ1 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2290 530 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2270 610 0 0 {name=MTZ2 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2290 610 0 1 {name=l85 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2270 690 0 0 {name=MTZ3 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2290 690 0 1 {name=l86 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2270 770 0 0 {name=MTZ4 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2290 770 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 2250 450 0 0 {name=l88 lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 2200 930 0 0 {name=MZB L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {standard Vt keeps tz above AZO} 2430 935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 930 0 0 {name=MZA L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 930 0 0 {name=l89 lab=o4a}
C {devices/lab_pin.sym} 2320 930 0 0 {name=l90 lab=o4b}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1110 0 0 {name=MNZA L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {mirror} 2240 1115 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2340 1110 0 0 {name=MNZB L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1140 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2220 1110 0 1 {name=l92 lab=VSS}
C {devices/lab_pin.sym} 2360 1140 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 2360 1110 0 1 {name=l94 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1110 0 0 {name=CZ model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
T {4 pF to VTH, so D and AZI see the same VTH} 2620 1115 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 1140 0 0 {name=l95 lab=VTH}
C {sky130_fd_pr/nfet_01v8.sym} 2850 1110 0 0 {name=MZT L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {AZO at VTH while TMODE is low} 2890 1115 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2830 1110 0 0 {name=l96 lab=tmode_n}
C {devices/lab_pin.sym} 2870 1140 0 1 {name=l97 lab=VTH}
C {devices/lab_pin.sym} 2870 1110 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 3000 1030 0 1 {name=l99 lab=AZO}
T {arm} 3200 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3150 350 0 0 {name=ML1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {LE inverter} 3190 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3150 450 0 0 {name=ML1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3170 320 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 3170 350 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 3170 480 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 3170 450 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 3130 400 0 0 {name=l104 lab=LE}
C {devices/lab_pin.sym} 3170 400 0 1 {name=l105 lab=le_n}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -150 0 0 {name=MAOFF L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {arm off while TMODE is low} 3440 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -150 0 0 {name=MAC L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {cleared by the trigger} 3740 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -150 0 0 {name=MAH L=3 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {hold 0.35 uA, 100 ns} 4040 -145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3380 -150 0 0 {name=l106 lab=TMODE}
C {devices/lab_pin.sym} 3420 -180 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 3420 -150 0 1 {name=l108 lab=VDD}
C {devices/lab_pin.sym} 3680 -150 0 0 {name=l109 lab=y_b}
C {devices/lab_pin.sym} 3720 -180 0 1 {name=l110 lab=VDD}
C {devices/lab_pin.sym} 3720 -150 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 3980 -150 0 0 {name=l112 lab=pb}
C {devices/lab_pin.sym} 4020 -180 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 4020 -150 0 1 {name=l114 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3400 40 0 0 {name=MA1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {LE} 3440 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 130 0 0 {name=MA2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {not yet consumed} 3440 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 220 0 0 {name=MA3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {TMODE} 3440 225 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3380 40 0 0 {name=l115 lab=LE}
C {devices/lab_pin.sym} 3420 40 0 1 {name=l116 lab=VSS}
C {devices/lab_pin.sym} 3380 130 0 0 {name=l117 lab=cons_n}
C {devices/lab_pin.sym} 3420 130 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 3380 220 0 0 {name=l119 lab=TMODE}
C {devices/lab_pin.sym} 3420 220 0 1 {name=l120 lab=VSS}
C {devices/lab_pin.sym} 3420 250 0 1 {name=l121 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3750 60 0 0 {name=CA model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
T {35 fF} 3770 65 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3750 90 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3400 420 0 0 {name=MC1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {set by the trigger} 3440 425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 540 0 0 {name=MC2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {cleared while LE is low} 3440 545 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3380 420 0 0 {name=l123 lab=y_b}
C {devices/lab_pin.sym} 3380 540 0 0 {name=l124 lab=le_n}
C {devices/lab_pin.sym} 3420 390 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 3420 420 0 1 {name=l126 lab=VDD}
C {devices/lab_pin.sym} 3420 570 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 3420 540 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3750 430 0 0 {name=MCIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {consumed, inverted} 3790 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3750 530 0 0 {name=MCIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3770 400 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 3770 430 0 1 {name=l130 lab=VDD}
C {devices/lab_pin.sym} 3770 560 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 3770 530 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4050 430 0 0 {name=MCKP L=4 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak keeper} 4090 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4050 530 0 0 {name=MCKN L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4070 400 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 4070 430 0 1 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 4070 560 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 4070 530 0 1 {name=l136 lab=VSS}
C {devices/lab_pin.sym} 3900 480 0 0 {name=l137 lab=cons_n}
T {blanking} 4200 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -110 0 0 {name=MAIP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -10 0 0 {name=MAIN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -140 0 1 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 4220 -110 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 4220 20 0 1 {name=l140 lab=VSS}
C {devices/lab_pin.sym} 4220 -10 0 1 {name=l141 lab=VSS}
C {devices/lab_wire.sym} 4140 -60 0 0 {name=l142 sig_type=std_logic lab=arm_n}
C {sky130_fd_pr/pfet_01v8.sym} 4450 -150 0 0 {name=MKP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {resets at once} 4490 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4450 40 0 0 {name=MKN1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 4470 180 0 0 {name=RK W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
T {about 170 kohm with CK: MQ1 trips 7 to 15 ns after the arm, no bias line kicked} 4490 185 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4470 -180 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 4470 -150 0 1 {name=l144 lab=VDD}
C {devices/lab_pin.sym} 4470 40 0 1 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 4470 210 0 0 {name=l146 lab=VSS}
C {devices/lab_pin.sym} 4450 180 0 0 {name=l147 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4650 10 0 0 {name=CK model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {55 fF} 4670 15 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4650 40 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4850 -110 0 0 {name=MQ1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {square up} 4890 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4850 -10 0 0 {name=MQ1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4870 -140 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 4870 -110 0 1 {name=l150 lab=VDD}
C {devices/lab_pin.sym} 4870 20 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 4870 -10 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5050 -110 0 0 {name=MQ2P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5050 -10 0 0 {name=MQ2N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5070 -140 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 5070 -110 0 1 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 5070 20 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 5070 -10 0 1 {name=l156 lab=VSS}
T {set and timeout} 5300 -240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5300 -150 0 0 {name=MS1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {NOR, no current at rest} 5340 -145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5300 -60 0 0 {name=MS2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5300 60 0 0 {name=MS3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 5500 60 0 0 {name=MS4 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5320 -180 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 5320 -150 0 1 {name=l158 lab=VDD}
C {devices/lab_pin.sym} 5320 90 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 5320 60 0 1 {name=l160 lab=VSS}
C {devices/lab_pin.sym} 5520 90 0 1 {name=l161 lab=VSS}
C {devices/lab_pin.sym} 5520 60 0 1 {name=l162 lab=VSS}
C {devices/lab_pin.sym} 5320 -60 0 1 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 5280 -60 0 0 {name=l164 lab=oc}
C {devices/lab_pin.sym} 5480 60 0 0 {name=l165 lab=oc}
C {sky130_fd_pr/nfet_01v8.sym} 5750 60 0 0 {name=MX1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {pulls x_n low} 5790 65 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5770 90 0 1 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 5770 60 0 1 {name=l167 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5750 -150 0 0 {name=MXT L=1 W=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {timeout 1.25 uA, 40 ns} 5790 -145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5730 -150 0 0 {name=l168 lab=pb}
C {devices/lab_pin.sym} 5770 -180 0 1 {name=l169 lab=VDD}
C {devices/lab_pin.sym} 5770 -150 0 1 {name=l170 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 6050 -150 0 0 {name=MXOFF L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {x_n high while TMODE is low} 6090 -145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6030 -150 0 0 {name=l171 lab=TMODE}
C {devices/lab_pin.sym} 6070 -180 0 1 {name=l172 lab=VDD}
C {devices/lab_pin.sym} 6070 -150 0 1 {name=l173 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 6300 60 0 0 {name=CX model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {55 fF} 6320 65 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6300 90 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6500 -110 0 0 {name=MYP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6500 -10 0 0 {name=MYN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6520 -140 0 1 {name=l175 lab=VDD}
C {devices/lab_pin.sym} 6520 -110 0 1 {name=l176 lab=VDD}
C {devices/lab_pin.sym} 6520 20 0 1 {name=l177 lab=VSS}
C {devices/lab_pin.sym} 6520 -10 0 1 {name=l178 lab=VSS}
C {devices/lab_wire.sym} 6400 -60 0 0 {name=l179 sig_type=std_logic lab=x_n}
C {sky130_fd_pr/pfet_01v8.sym} 6650 -110 0 0 {name=MYBP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6650 -10 0 0 {name=MYBN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6670 -140 0 1 {name=l180 lab=VDD}
C {devices/lab_pin.sym} 6670 -110 0 1 {name=l181 lab=VDD}
C {devices/lab_pin.sym} 6670 20 0 1 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 6670 -10 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 6560 -60 0 0 {name=l184 lab=y}
C {devices/lab_pin.sym} 6750 -60 0 1 {name=l185 lab=y_b}
T {output} 6400 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 400 0 0 {name=MN1P1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {LE while TMODE is low} 6440 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6650 400 0 0 {name=MN1P2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6400 530 0 0 {name=MN1N1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6400 630 0 0 {name=MN1N2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 370 0 1 {name=l186 lab=VDD}
C {devices/lab_pin.sym} 6420 400 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 6670 370 0 1 {name=l188 lab=VDD}
C {devices/lab_pin.sym} 6670 400 0 1 {name=l189 lab=VDD}
C {devices/lab_pin.sym} 6420 660 0 1 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 6420 630 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 6420 530 0 1 {name=l192 lab=VSS}
C {devices/lab_pin.sym} 6380 465 0 0 {name=l193 lab=LE}
C {devices/lab_pin.sym} 6600 690 0 1 {name=l194 lab=tmode_n}
C {sky130_fd_pr/pfet_01v8.sym} 6400 850 0 0 {name=MN2P1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {y while TMODE is high} 6440 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6650 850 0 0 {name=MN2P2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6400 980 0 0 {name=MN2N1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6400 1080 0 0 {name=MN2N2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6420 820 0 1 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 6420 850 0 1 {name=l196 lab=VDD}
C {devices/lab_pin.sym} 6670 820 0 1 {name=l197 lab=VDD}
C {devices/lab_pin.sym} 6670 850 0 1 {name=l198 lab=VDD}
C {devices/lab_pin.sym} 6420 1110 0 1 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 6420 1080 0 1 {name=l200 lab=VSS}
C {devices/lab_pin.sym} 6420 980 0 1 {name=l201 lab=VSS}
C {devices/lab_pin.sym} 6380 915 0 0 {name=l202 lab=y}
C {devices/lab_pin.sym} 6600 1140 0 1 {name=l203 lab=TMODE}
C {sky130_fd_pr/pfet_01v8.sym} 6900 600 0 0 {name=MOP1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {drives TRIG and its 20 fF as the discriminator did} 6940 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7150 600 0 0 {name=MOP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6900 730 0 0 {name=MON1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 6900 830 0 0 {name=MON2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6920 570 0 1 {name=l204 lab=VDD}
C {devices/lab_pin.sym} 6920 600 0 1 {name=l205 lab=VDD}
C {devices/lab_pin.sym} 7170 570 0 1 {name=l206 lab=VDD}
C {devices/lab_pin.sym} 7170 600 0 1 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 6920 860 0 1 {name=l208 lab=VSS}
C {devices/lab_pin.sym} 6920 830 0 1 {name=l209 lab=VSS}
C {devices/lab_pin.sym} 6920 730 0 1 {name=l210 lab=VSS}
C {devices/lab_pin.sym} 7300 660 0 1 {name=l211 lab=TRIG}
C {devices/parax_cap.sym} 6150 510 0 0 {name=Cw_le gnd=VSS value=5f m=1}
T {wire from the discriminator} 6170 515 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 6150 500 0 0 {name=l212 lab=LE}
