v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim filter} -360 -460 0 0 0.5 0.5 {}
C {devices/ipin.sym} -300 -360 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -260 -320 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -300 -280 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=RF W=0.35 L=1506 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 0 -270 0 0 {name=l2 lab=OUT}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=VSS}
T {1.5 Mohm with 16 pF, 5.6 kHz corner at tt with 3 pF of gate,
6.8 kHz at ff_hot} 20 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -160 0 0 {name=CF[3:0] W=44.6 L=44.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -190 0 0 {name=l4 lab=OUT}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l5 lab=VSS}
T {four 4 pF units, 16 pF keeps the gate-charge kick on REF small} 20 -170 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 200 -180 0 0 {name=Cw_OUT gnd=VSS value=50f m=1}
C {devices/lab_pin.sym} 200 -190 0 0 {name=l6 lab=OUT}
T {REF route to the preamplifier input} 220 -170 0 0 0.2 0.2 {}
