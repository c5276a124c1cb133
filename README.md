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

Figures of `signoff run signoff/channel.toml` on commit ee931a3, 2026-12-21
(its `spec/table.md`). Every channel bench simulates the drawn core
(preamp_ota, preamp_feedback and trim_buffer) from its extracted layout and
every other block from its schematic, so each figure below is marked
"extracted core". Worst is the worst of the three corners, or of the eight
fixed-seed mismatch samples at tt for the rows over mismatch. The run ended
SIGNOFF OPEN: the rows whose parts are not built yet stand in
`signoff/pending`, and the stretch row of time walk, which gates nothing, is
missed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole channel, functional errors at typical | at most 0 | 0 |  | tt | 0 | 0 | met, extracted core |
| whole channel, functional errors | at most 0 | 0 |  | tt | 0 | 0 | met, extracted core |
| active power | at most 3 | 2.7702 | mW | tt | 2.7702 | 2.7702 | met, extracted core |
| slow-path noise at high gain | at most 0.1 | 0.02647 | pe | ff_hot | 0.02477 | 0.02647 | met, extracted core |
| high-gain conversion gain | at least 7.5, at most 12.5 | 8.7185 | mV/pe | ss_cold | 8.7185 | 10.784 | met, extracted core |
| low-gain INL, 1 to 200 pe | at most 1.5 | 0.7737 | % | ff_hot | 0.0618 | 0.7737 | met, extracted core |
| trim span at the preamplifier input | at least 0.45 | 0.47679 | V | ss_cold | 0.47679 | 0.56098 | met, extracted core |
| trim DNL | at most 1 | 0.00315 | LSB | ff_hot | 0.00147 | 0.00315 | met, extracted core |
| trim DNL over mismatch | at most 1 | 0.03742 | LSB | tt sample 1 | 0.02592 | 0.03742 | met, extracted core |
| threshold error from 0.5 pe after the search | at most 0.1 | 0.0386 | pe | ss_cold | 0.0142 | 0.0386 | met, extracted core |
| threshold error from 0.5 pe after the search, over mismatch | at most 0.1 | 0.0386 | pe | tt sample 3 | 0.0093 | 0.0386 | met, extracted core |
| threshold before the search (reported) | no limit | 0.4526 | pe | tt | 0.4526 | 0.4644 | measured, extracted core (stretch) |
| threshold before the search over mismatch (reported) | no limit | 0.3882 | pe | tt sample 1 | 0.3677 | 0.4585 | measured, extracted core (stretch) |
| largest fine-threshold step | at most 0.15 | 0.0519 | pe | ff_hot | 0.0501 | 0.0519 | met, extracted core |
| fine-threshold range beyond 0.5 pe on its nearer side | at least 0 | 0.3013 | pe | tt | 0.3013 | 0.3218 | met, extracted core |
| fine-threshold range beyond 0.5 pe over mismatch | at least 0 | 0.2104 | pe | tt sample 7 | 0.2104 | 0.2983 | met, extracted core |
| input DC shift across power pulsing | at most 20 | 13.812 | mV | ff_hot | 10.446 | 13.812 | met, extracted core |
| gain error from 20 us after enable | at most 1 | 0.0505 | % | tt | 0.0085 | 0.0505 | met, extracted core |
| fast-path time walk, 1 to 10 pe at high gain | at most 6 | 11.873 | ns | ss_cold | 8.975 | 11.873 | missed, extracted core (stretch) |
| Verilog-A slow path against transistors, 10 pe peak | at most 3 |  | % |  |  |  | not measured |
| preamplifier phase margin, high gain | at least 45 | 91.42 | deg | ss_cold | 91.42 | 93.81 | met, extracted core |
| preamplifier phase margin, low gain | at least 45 | 80.34 | deg | ff_hot | 80.34 | 80.47 | met, extracted core |
| trim buffer phase margin | at least 45 | 96.03 | deg | ss_cold | 96.03 | 97.2 | met, extracted core |
| slow-shaper amplifier phase margin | at least 45 | 99.36 | deg | ss_cold | 99.36 | 102.39 | met, extracted core |
| fast-shaper amplifier phase margin | at least 45 | 95.82 | deg | ss_cold | 95.82 | 110.14 | met, extracted core |
| bias start-up time from a supply ramp | at most 20 | 2.4254 | us | ss_cold | 0.57427 | 2.4254 | met, extracted core |
| search logic, self-checking bench failures | at most 0 |  |  |  |  |  | not measured |
| search logic, unknown outputs after reset | at most 0 |  |  |  |  |  | not measured |
| search logic, worst setup slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| search logic, worst hold slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| search logic, routing violations | at most 0 |  |  |  |  |  | not measured |
| fine-DAC reference loop phase margin | at least 45 | 85.82 | deg | ff_hot | 85.82 | 87.68 | met, extracted core |
| largest fine-threshold step, over mismatch | at most 0.15 | 0.0536 | pe | tt sample 8 | 0.0493 | 0.0536 | met, extracted core |
| fine-threshold steps that do not rise | at most 0 | 0 |  | tt | 0 | 0 | met, extracted core |
| fine-threshold steps that do not rise, over mismatch | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met, extracted core |

The drawn core's own rows, from `signoff run signoff/core.toml` on commit
d45e2e2 (the same circuits and layout), which ended SIGNOFF PASS (extracted, the loops broken where the
channel closes them):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| extracted preamplifier phase margin at high gain, 40 pF source | at least 45 | 89.19 | deg | ff_hot | 89.19 | 96.49 | met, extracted |
| extracted trim buffer phase margin with its filter as load | at least 45 | 92.14 | deg | ff_hot | 92.14 | 98.7 | met, extracted |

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
which is mostly the two shaper inputs and Cf_HG. Both figures are from the
`signoff run` of `signoff/core.toml` on commit d45e2e2.

The benches simulate the cells as extracted by `layout/extract.tcl`
(`make pex`), a Magic extraction that merges parallel fingers into one
device with a multiplier and keeps every parasitic capacitor. signoff's pex
check holds it to the schematic and to at least half of the wiring
capacitance that Magic finds in the layout. It carries all of it: 6443 fF in
the OTA, the same as Magic's finger-by-finger extraction.

## Commands

Run the main job, the whole channel at the typical corner with its
threshold search and pulses, which prints its figures:

    make channel

Run the tests, which are the Tcl measurement tests, the RTL test of the
search logic and the whole sign-off of `signoff/core.toml` and
`signoff/channel.toml`:

    make check

Both build everything from source first: every xschem schematic is netlisted
into `build/` with the kit's xschemrc, the core is drawn and extracted by
Magic, and the search logic is compiled for ngspice's d_cosim with
Verilator. `bash .ci/run` installs what the project uses and runs
`make check` in a clean tree.

Run the long records of the slow path on its Verilog-A model, fitted at the
three corners, outside CI (results in `doc/model.rst`):

    make model-linearity model-train

Run each block's shortest bench at the crossings of the supply, temperature
and passive ranges, outside CI (results in `doc/crossings.rst`):

    make crossings

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design
machines. It checks the drawn core of `signoff/core.toml` (DRC, LVS,
extraction and its loops), and runs every bench of `signoff/channel.toml` at
the three locked
corners (tt; ss at 1.62 V and -20 C; ff at 1.98 V and 70 C) and over eight
fixed-seed mismatch samples where matching matters, and holds each figure to
the specification. Its last line is the verdict, and only SIGNOFF PASS is
signed off. A figure not yet met, and every part of the specification not yet
built, stands in `signoff/pending` with its reason and best figure, which CI
prints.

## Channel ports

The ports and their ranges as the plan gives them (SiPM readout channel
architecture, section Channel ports); measured figures are in the table above.

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN | analog | SiPM cathode and preamplifier input, 0.14 to 0.66 V DC at 1.8 V |
| TRIM7 to TRIM0 | digital in | trim code, 0 gives the lowest IN level |
| GAIN | digital in | 1 high gain (Cf 1 pF), 0 low gain (Cf 21 pF) |
| PP_EN | digital in | 1 active, 0 standby |
| VTH | analog in | about 0.5 V: fast-shaper baseline, discriminator and fine-DAC reference |
| FINE3 to FINE0 | digital in | fine threshold code, from the search logic |
| SLOW | analog out | slow-shaper output, for 2 pF |
| TRIG | digital out | discriminator output, for 20 fF |

The search logic `thr_search` takes CLK (40 MHz), RST_N, START and TRIG, and
drives FINE[3:0] (8 after reset), CAL (one cycle, which fires 0.5 pe in the
SiPM) and DONE.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | one schematic and symbol a leaf cell |
| `spice/channel.spice` | the top level, which instantiates the leaf cells |
| `rtl/` | the search logic and its d_cosim wrapper |
| `benches/` | ngspice decks, their Tcl post-processing, the SiPM model and the threshold bench |
| `benches/blocks/` | block benches used while the cells were designed |
| `tcl/measure.tcl` | the measurement library |
| `tcl/fit.tcl` | the parameter fit of the slow-path model |
| `model/` | the Verilog-A model of the slow path |
| `layout/` | one Magic script a drawn cell, their drawing helpers and the merged extraction |
| `tests/` | tcltest cases, the RTL test, planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the extra corners |
| `doc/` | design review, design failures, the crossings record and the slow-path model |

## References

- SPIROC, a dedicated very front-end chip for an ILC prototype hadronic
  calorimeter with SiPM readout: the input DAC (sections I.C and II.A), the
  slow and fast paths (I.C, II.D) and power pulsing (I.F, I.G).
- KlauS version 2.0, design and measurements (Kirchhoff Institute for
  Physics, Heidelberg University): the 40 pF SiPM at gain 2.75e5 and the
  input-shift and recovery figures of power pulsing.
