v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 -80 160 80 160 {}
L 4 -80 -160 -80 160 {}
L 4 80 -160 80 160 {}
L 4 0 -180 0 -160 {}
L 4 0 160 0 180 {}
L 4 -100 0 -80 0 {}
L 4 80 -100 100 -100 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 80 100 100 100 {}
L 4 80 140 100 140 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=PP_EN dir=in}
B 5 97.5 -102.5 102.5 -97.5 {name=IB_PA dir=out}
B 5 97.5 -62.5 102.5 -57.5 {name=IB_BUF dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=IB_SLOW dir=out}
B 5 97.5 17.5 102.5 22.5 {name=IB_FAST dir=out}
B 5 97.5 57.5 102.5 62.5 {name=IB_DISC dir=out}
B 5 97.5 97.5 102.5 102.5 {name=IB_DAC dir=out}
B 5 97.5 137.5 102.5 142.5 {name=IB_ZC dir=out}
T {VDD} 5 -155 0 0 0.15 0.15 {}
T {VSS} 5 140 0 0 0.15 0.15 {}
T {PP_EN} -75 -7 0 0 0.15 0.15 {}
T {IB_PA} 30 -107 0 0 0.15 0.15 {}
T {IB_BUF} 30 -67 0 0 0.15 0.15 {}
T {IB_SLOW} 25 -27 0 0 0.15 0.15 {}
T {IB_FAST} 25 13 0 0 0.15 0.15 {}
T {IB_DISC} 25 53 0 0 0.15 0.15 {}
T {IB_DAC} 30 93 0 0 0.15 0.15 {}
T {IB_ZC} 35 133 0 0 0.15 0.15 {}
T {@symname} -40 -130 0 0 0.2 0.2 {}
T {@name} -40 -200 0 0 0.2 0.2 {}
