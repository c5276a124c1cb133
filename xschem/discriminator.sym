v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 60 -60 60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDD dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUT dir=out}
B 5 -82.5 57.5 -77.5 62.5 {name=IB dir=in}
T {VDD} -55 -67 0 0 0.15 0.15 {}
T {INP} -55 -27 0 0 0.15 0.15 {}
T {INN} -55 13 0 0 0.15 0.15 {}
T {IB} -55 53 0 0 0.15 0.15 {}
T {OUT} 55 -27 0 1 0.15 0.15 {}
T {VSS} 55 13 0 1 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} -60 -100 0 0 0.2 0.2 {}
