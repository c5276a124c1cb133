v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 -60 80 {}
L 4 -60 -80 60 0 {}
L 4 -60 80 60 0 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
L 4 -20 -100 -20 -53 {}
L 4 -20 53 -20 100 {}
L 4 20 -100 20 -27 {}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VDD dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=VSS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 17.5 -102.5 22.5 -97.5 {name=IB dir=in}
T {+} -55 -50 0 0 0.25 0.25 {}
T {-} -55 30 0 0 0.25 0.25 {}
T {VDD} -25 -95 0 1 0.15 0.15 {}
T {VSS} -25 85 0 1 0.15 0.15 {}
T {IB} 25 -95 0 0 0.15 0.15 {}
T {@symname} -40 -10 0 0 0.2 0.2 {}
T {@name} 10 -60 0 0 0.2 0.2 {}
