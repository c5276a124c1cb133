v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -220 80 -220 {}
L 4 -80 220 80 220 {}
L 4 -80 -220 -80 220 {}
L 4 80 -220 80 220 {}
L 4 0 -240 0 -220 {}
L 4 0 220 0 240 {}
L 4 -100 -140 -80 -140 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 -100 100 -80 100 {}
L 4 -100 140 -80 140 {}
L 4 80 0 100 0 {}
B 5 -2.5 -242.5 2.5 -237.5 {name=VDD dir=inout}
B 5 -2.5 237.5 2.5 242.5 {name=VSS dir=inout}
B 5 -102.5 -142.5 -97.5 -137.5 {name=TRIM7 dir=in}
B 5 -102.5 -102.5 -97.5 -97.5 {name=TRIM6 dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=TRIM5 dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=TRIM4 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=TRIM3 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=TRIM2 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=TRIM1 dir=in}
B 5 -102.5 137.5 -97.5 142.5 {name=TRIM0 dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=TAP dir=out}
T {VDD} 5 -215 0 0 0.15 0.15 {}
T {VSS} 5 200 0 0 0.15 0.15 {}
T {TRIM7} -75 -147 0 0 0.15 0.15 {}
T {TRIM6} -75 -107 0 0 0.15 0.15 {}
T {TRIM5} -75 -67 0 0 0.15 0.15 {}
T {TRIM4} -75 -27 0 0 0.15 0.15 {}
T {TRIM3} -75 13 0 0 0.15 0.15 {}
T {TRIM2} -75 53 0 0 0.15 0.15 {}
T {TRIM1} -75 93 0 0 0.15 0.15 {}
T {TRIM0} -75 133 0 0 0.15 0.15 {}
T {TAP} 45 -7 0 0 0.15 0.15 {}
T {@symname} -40 -190 0 0 0.2 0.2 {}
T {@name} -40 -260 0 0 0.2 0.2 {}
