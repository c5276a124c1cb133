v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 0 -60 0 -30 {}
L 4 0 30 0 60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 -30 60 -30 45 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -32.5 57.5 -27.5 62.5 {name=IB dir=in}
T {+} -55 -30 0 0 0.2 0.2 {}
T {-} -55 10 0 0 0.2 0.2 {}
T {IB} -40 30 0 0 0.15 0.15 {}
T {@symname} -20 -90 0 0 0.2 0.2 {}
T {@name} 20 -40 0 0 0.2 0.2 {}
