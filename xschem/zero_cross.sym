v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
L 4 -100 -120 -80 -120 {}
L 4 80 120 100 120 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 80 80 100 80 {}
L 4 -100 120 -80 120 {}
L 4 80 -80 100 -80 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=VDD dir=inout}
B 5 97.5 117.5 102.5 122.5 {name=VSS dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=FAST dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VTH dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=LE dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=TMODE dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=IB dir=in}
B 5 97.5 77.5 102.5 82.5 {name=AZO dir=out}
B 5 -102.5 117.5 -97.5 122.5 {name=AZI dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=TRIG dir=out}
T {VDD} -75 -127 0 0 0.15 0.15 {}
T {FAST} -75 -87 0 0 0.15 0.15 {}
T {VTH} -75 -47 0 0 0.15 0.15 {}
T {LE} -75 -7 0 0 0.15 0.15 {}
T {TMODE} -75 33 0 0 0.15 0.15 {}
T {IB} -75 73 0 0 0.15 0.15 {}
T {AZI} -75 113 0 0 0.15 0.15 {}
T {TRIG} 75 -87 0 1 0.15 0.15 {}
T {AZO} 75 73 0 1 0.15 0.15 {}
T {VSS} 75 113 0 1 0.15 0.15 {}
T {@symname} -45 -10 0 0 0.2 0.2 {}
T {@name} -80 -160 0 0 0.2 0.2 {}
