v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -160 70 -160 {}
L 4 -70 160 70 160 {}
L 4 -70 -160 -70 160 {}
L 4 70 -160 70 160 {}
L 4 -90 -140 -70 -140 {}
L 4 -90 -100 -70 -100 {}
L 4 -90 -60 -70 -60 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 20 -70 20 {}
L 4 -90 60 -70 60 {}
L 4 -90 100 -70 100 {}
L 4 70 -100 90 -100 {}
L 4 70 -60 90 -60 {}
L 4 70 -20 90 -20 {}
L 4 70 20 90 20 {}
L 4 70 140 90 140 {}
B 5 -92.5 -142.5 -87.5 -137.5 {name=VDD dir=inout}
B 5 87.5 137.5 92.5 142.5 {name=VSS dir=inout}
B 5 -92.5 -102.5 -87.5 -97.5 {name=PA dir=in}
B 5 -92.5 -62.5 -87.5 -57.5 {name=VREF dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=GAIN dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=PEAK1 dir=in}
B 5 -92.5 57.5 -87.5 62.5 {name=PEAK0 dir=in}
B 5 87.5 -102.5 92.5 -97.5 {name=BUF dir=out}
B 5 87.5 -62.5 92.5 -57.5 {name=BUF_FB dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=FB dir=in}
B 5 87.5 17.5 92.5 22.5 {name=OUT dir=out}
B 5 -92.5 97.5 -87.5 102.5 {name=IB dir=in}
T {VDD} -65 -147 0 0 0.15 0.15 {}
T {PA} -65 -107 0 0 0.15 0.15 {}
T {VREF} -65 -67 0 0 0.15 0.15 {}
T {GAIN} -65 -27 0 0 0.15 0.15 {}
T {PEAK1} -65 13 0 0 0.15 0.15 {}
T {PEAK0} -65 53 0 0 0.15 0.15 {}
T {IB} -65 93 0 0 0.15 0.15 {}
T {BUF} 65 -107 0 1 0.15 0.15 {}
T {BUF_FB} 65 -67 0 1 0.15 0.15 {}
T {FB} 65 -27 0 1 0.15 0.15 {}
T {OUT} 65 13 0 1 0.15 0.15 {}
T {VSS} 65 133 0 1 0.15 0.15 {}
T {@symname} -45 -10 0 0 0.2 0.2 {}
T {@name} -70 -180 0 0 0.2 0.2 {}
