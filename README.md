# recast-sipm

recast-sipm is one SiPM readout channel for a photon-counting sensor chip on
SKY130 at 1.8 V. It carries the SPIROC calorimeter front end, built in
0.35 um SiGe for 5 V and 3.5 V, to this process with three changes: a narrower
bias trim (0.5 V in place of 4 V), one charge preamplifier with two feedback
capacitors in place of two preamplifiers, and no analogue memory or ADC. An
8-bit trim DAC sets the DC level of the preamplifier input, and so the
overvoltage of each SiPM. A CR-RC2 slow shaper gives the charge and a CR-RC
fast shaper with a discriminator gives the trigger, whose 4-bit fine
threshold is trimmed to 0.5 photoelectron (pe) by a small search logic.

```
 TRIM[7:0] -> trim_string -> trim_buffer -> trim_filter -> REF (+)
                                                              preamp_ota -> PA -+-> slow_shaper -> SLOW
 SiPM cathode ------------------------------------------ IN (-)                |
                 preamp_feedback (Cf 1 pF | Cf 20 pF + switch | Rf | shift) ----+-> fast_shaper -> FAST
                                                                                           |
                           VTH -> fine_dac (FINE[3:0]) -> VT -> discriminator (FAST > VT) -> TRIG
 bias_gen (PP_EN) feeds every block.    thr_search: TRIG, CLK -> FINE[3:0], CAL, DONE
```

## Results

The user guide and datasheet is [doc/datasheet.rst](doc/datasheet.rst): the
ports, how the channel and its modes are operated, the table of every row of
the specification and of the project's own rows from a named `signoff run`,
further figures that a SiPM front end's user expects, the power of each
block and mode, the noise by contributor, and plots of the main curves and
of the drawn core.

The last `signoff run` of the three configurations, on commit b7bb84b,
ended SIGNOFF PASS for the drawn core and for the search with noise, and
SIGNOFF OPEN for the channel, open on the four rows of the slow peaking
time alone. Every row of the specification is met in the default setting,
the transistor rows at every corner and mismatch sample with the drawn core
simulated from its extracted layout and the other blocks from their
schematics: active power 2.684 mW at tt, slow-path noise at most 0.020 pe,
high-gain gain 9.01 to 11.48 mV/pe, low-gain INL at most 0.30 %, trim span
at least 0.477 V, trimmed threshold within 0.050 pe of 0.5 pe, the Verilog-A
model within 1.9 % of the transistors, and the search logic's bench, reset
test and routed flow clean (setup slack 8.61 ns, hold slack 0.169 ns). With
the channel's noise on each of its trials, the search ends within 0.064 pe
of 0.5 pe at every corner and mismatch sample (an estimate, from
`signoff/search.toml`). The stretch row of time walk reads the peak-timed
trigger and is met with 0.13 to 0.70 ns; the leading-edge walk is 8.00 to
10.00 ns. The five planted faults (three in circuits, one in the layout,
one in the logic) are caught.

## Modes

Three modes extend the channel, each with rows of the project's own in
`signoff/channel.toml` on short benches; the specification's rows are read
in the default setting (TMODE 0, PEAK 01, CAL_EN 0).

| Mode | Ports | Cell | Figures (same run) |
|---|---|---|---|
| peak-timed trigger | TMODE | `zero_cross` | walk 0.13 to 0.70 ns (leading edge 8.00 to 10.00 ns), threshold within 0.050 pe after the search (0.062 pe with the noise on each trial, an estimate), 2.751 mW at tt |
| slow peaking 50, 100, 150, 200 ns | PEAK1, PEAK0 | `slow_shaper` | gain 8.17 to 11.66 mV/pe and noise at most 0.030 pe in every setting; peaking within 10 % at tt only (20 to 23 % late at ss_cold, 14 to 19 % early at ff_hot) |
| calibration injection | CAL_EN, CAL_IN | `cal_inject` | steps at most 0.031 pe with no TRIG edge, 0.882 to 1.124 pC/V, noise at most 0.020 pe enabled, 2.8 pA into IN at ff_hot |

Active power is 2.684 mW at tt in the default setting, under the aim of
2.7 mW, 2.751 mW with TMODE high, and within 1 uW of the default in the
other settings. What is not met stands in
`signoff/pending`: the four rows of the slow peaking time, with their best
figures and three recorded attempts.

## Drawn core

The core is drawn by one Magic Tcl script a cell in `layout/`. Each script
places the kit's own device generators and draws its straps and wires, and
`make layout` runs them into `build/layout/`. `signoff/core.toml` holds the
cells to zero DRC errors in Magic and KLayout and to an LVS match, and runs
the bench `core` on the extracted cells alone.

| Cell | Size | Area (`CELL.area_um2`) | Matching |
|---|---|---|---|
| preamp_ota | 216.0 x 185.7 um | 40124 um2 | input pair in two rows of 120 fingers, ABBA and BAAB about one centroid, dummies at every row end, guard ring; folding sinks in four interleaved rows; cascodes and PMOS loads in matched rows |
| preamp_feedback | 166.3 x 222.7 um | 37022 um2 | Cf_HG at the centre of a 3 x 7 array of 1 pF units with a ring of 24 dummy units; R_LS and Rf as two interleaved segments each |
| trim_buffer | 49.0 x 31.4 um | 1537 um2 | input pair ABBA with dummies inside its own guard ring |

The three cells take about 78,700 um2, more than the 250 x 200 um of the
plan: the OTA's gate area alone is about 30,000 um2, and the array of 45
capacitor units, dummies included, about 28,000 um2.

The bench `core` prints the extracted wiring capacitance of IN and PA,
summed over preamp_ota and preamp_feedback: every capacitor that Magic
extracts from the net to any other net or to the substrate, device
capacitance excluded. IN carries 499 fF, about 1 % of the 44 pF that the
SiPM and the input pair put there. The largest parts couple to the f2
folding node (123 fF) and the pair's tail (115 fF), where the IN strip runs
between the pair's rows, and to clg (95 fF), the node below the Cf_LG array,
which sits at IN in high gain. PA carries 164 fF, about a tenth of its load,
which is mostly the two shaper inputs and Cf_HG. The two totals are from the
`signoff run` of `signoff/core.toml` on commit ba1ef4c (extracted layout);
the split among the neighbouring nets was read from the extracted netlist on
commit d45e2e2, and the layout has not changed since.

The benches simulate the cells as extracted by `layout/extract.tcl`
(`make pex`), a Magic extraction that merges parallel fingers into one
device with a multiplier and keeps every parasitic capacitor. signoff's pex
check holds it to the schematic and to at least half of the wiring
capacitance that Magic finds in the layout. It carries all of it: 6443 fF in
the OTA, the same as Magic's finger-by-finger extraction (the pex check of
the same run on ba1ef4c).

## Commands

Run the main job, the whole channel at the typical corner from its supply
ramp through its threshold search to pulses of 1, 3 and 10 pe. It says how
long it takes (about 9 minutes on one core), then prints the code that the
search found, when each charge triggers, each slow peak, the errors and the
active power, and draws SLOW, FAST and TRIG around the pulses and FINE
through the search in `build/channel/spec/channel/tt/channel.png`:

    make channel

Run the tests, which are the Tcl measurement tests, the search logic's
bench and reset test in Icarus, and the whole sign-off of
`signoff/core.toml`, `signoff/channel.toml` and `signoff/search.toml`, which
run side by side and print their logs when all have ended:

    make check

Both build everything from source first: every xschem schematic is netlisted
into `build/` with the kit's xschemrc, the core is drawn and extracted by
Magic, the search logic is compiled for ngspice's d_cosim with Verilator,
and the slow-path model is compiled by OpenVAF. `bash .ci/run` installs what
the project uses and runs `make check` in a clean tree.

Run the search logic through the kit's stock OpenROAD flow on
sky130_fd_sc_hd and time it at the slow and fast corners (outputs in
`build/flow/`):

    make flow

Run the long records of the slow path on its Verilog-A model, fitted at the
three corners, outside CI (results in `doc/model.rst`):

    make model-linearity model-train

Run the low-gain INL in every slow peaking setting (PEAK[1:0]) at the three
corners, outside CI (results in `doc/peaking.rst`):

    make inl-peak

Run each block's shortest bench at the crossings of the supply, temperature
and passive ranges, outside CI (results in `doc/crossings.rst`):

    make crossings

Run the threshold search and bisection with the peak-timed trigger (TMODE
high) over eight mismatch samples at tt, outside CI (results in
`build/threshold-tmode`):

    make threshold-tmode

Run the datasheet's further figures and the slow-path noise by
contributor, outside CI, then make its plots from that run and the last `signoff run` of the channel (gnuplot is installed
from Debian's packages if it is missing):

    make datasheet
    make plots

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design
machines. It checks the drawn core of `signoff/core.toml` (DRC, LVS,
extraction and its loops), runs every bench of `signoff/channel.toml`, and
runs the threshold search against the channel's noise in
`signoff/search.toml`, each at the three locked
corners (tt; ss at 1.62 V and -20 C; ff at 1.98 V and 70 C) and over eight
fixed-seed mismatch samples where matching matters, and holds each figure to
the specification. Its last line is the verdict, and only SIGNOFF PASS is
signed off. A figure not yet met, and every part of the specification not yet
built, stands in `signoff/pending` with its reason and best figure, which CI
prints.

## Channel ports

The channel's ports, and those of the search logic, are listed in the
datasheet.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | one schematic and symbol a leaf cell |
| `spice/channel.spice` | the top level, which instantiates the leaf cells |
| `rtl/` | the search logic and its d_cosim wrapper |
| `benches/` | ngspice decks, their Tcl post-processing, the SiPM model and the threshold bench |
| `benches/logic/` | the search logic's bench around a fast-path model, its reset test, and its run against noisy trials |
| `tcl/` | the measurement library, the model's parameter fit, the datasheet measurements, the logic and flow readers, and the supply rewrite of the power bench |
| `model/` | the Verilog-A model of the slow path |
| `flow/` | the OpenROAD flow of the search logic: its script, settings and constraints |
| `datasheet/` | the configuration and benches of the datasheet's further figures |
| `layout/` | one Magic script a drawn cell, their drawing helpers and the merged extraction |
| `tests/` | tcltest cases and the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the extra corners |
| `doc/` | the datasheet and its plots, design review, design failures, the crossings record, the slow peaking record and the slow-path model |

## References

- SPIROC, a dedicated very front-end chip for an ILC prototype hadronic
  calorimeter with SiPM readout: the input DAC (sections I.C and II.A), the
  slow and fast paths (I.C, II.D) and power pulsing (I.F, I.G).
- KlauS version 2.0, design and measurements (Kirchhoff Institute for
  Physics, Heidelberg University): the 40 pF SiPM at gain 2.75e5 and the
  input-shift and recovery figures of power pulsing.
