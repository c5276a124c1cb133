* SiPM bench model

* 1800 microcells of 22.2 fF with 300 kohm quench resistors give 40 pF at the
* terminals. One cell is drawn apart and fires: FIRE is a staircase that only
* rises, and each volt it rises releases pe_per_volt photoelectrons at gain
* 2.75e5 as avalanche current across that cell's junction. The current is
* copied from a linear capacitor driven by FIRE, so the charge is exact
* whatever the time step. A falling FIRE would release negative charge.
.subckt sipm CATHODE ANODE FIRE pe_per_volt=1
.param qpe=44.06f cells=1800 cd=22.2f cq=2f rq=300k

* fired cell
cjf CATHODE jf {cd}
rqf jf ANODE {rq}
cqf jf ANODE {cq}
efire fire_copy 0 FIRE 0 1
cfire fire_copy fire_sense 1p
vfire fire_sense 0 0
faval CATHODE jf vfire {qpe*pe_per_volt/1p}

* quiet cells, lumped
cjq CATHODE jq {(cells-1)*cd}
rqq jq ANODE {rq/(cells-1)}
cqq jq ANODE {(cells-1)*cq}
.ends sipm

* Bias filter on the anode: the negative bias reaches the anode through
* 10 kohm, and 100 nF returns the signal current to ground.
.subckt sipm_bias ANODE GND vbias=-28
vhv hv GND {vbias}
rhv hv ANODE 10k
chv ANODE GND 100n
.ends sipm_bias
