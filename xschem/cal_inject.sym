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
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 60 0 80 0 {}
L 4 30 60 30 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=IN dir=inout}
B 5 27.5 77.5 32.5 82.5 {name=BUF dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=CAL_EN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=CAL_IN dir=in}
T {VDD} 5 -55 0 0 0.15 0.15 {}
T {VSS} -25 45 0 0 0.15 0.15 {}
T {IN} 40 -7 0 0 0.15 0.15 {}
T {BUF} 20 45 0 0 0.15 0.15 {}
T {CAL_EN} -55 -27 0 0 0.15 0.15 {}
T {CAL_IN} -55 13 0 0 0.15 0.15 {}
T {@symname} -40 -100 0 0 0.2 0.2 {}
T {@name} -40 -120 0 0 0.2 0.2 {}
