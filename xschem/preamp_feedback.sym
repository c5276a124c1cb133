v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -20 -80 -20 -60 {}
L 4 -20 60 -20 80 {}
L 4 60 -20 80 -20 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 20 80 20 {}
L 4 60 40 80 40 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VDD dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=VSS dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=PA dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IN dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=GAIN dir=in}
B 5 77.5 17.5 82.5 22.5 {name=LS_DRIVE dir=out}
B 5 77.5 37.5 82.5 42.5 {name=LS_GATE dir=in}
T {VDD} -15 -75 0 0 0.15 0.15 {}
T {VSS} -15 62 0 0 0.15 0.15 {}
T {PA} 55 -27 0 1 0.15 0.15 {}
T {IN} -55 -27 0 0 0.15 0.15 {}
T {GAIN} -55 13 0 0 0.15 0.15 {}
T {LS_DRIVE} 55 13 0 1 0.15 0.15 {}
T {LS_GATE} 55 33 0 1 0.15 0.15 {}
T {@symname} -50 20 0 0 0.2 0.2 {}
T {@name} -50 -100 0 0 0.2 0.2 {}
