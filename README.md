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

Figures of `signoff run signoff/channel.toml` run on commit b5d70b5 on
2026-12-20 (its `spec/table.md`), all simulated on the schematic netlists; no
layout is extracted yet. Worst is the worst of the three corners, or of the
eight fixed-seed mismatch samples at tt for the rows over mismatch. The run
ended SIGNOFF OPEN: every row not measured stands in `signoff/pending`, and
the stretch row of time walk, which gates nothing, is missed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole channel, functional errors at typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| whole channel, functional errors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| active power | at most 3 | 2.4416 | mW | tt | 2.4416 | 2.4416 | met on the schematic |
| slow-path noise at high gain | at most 0.1 | 0.02785 | pe | ff_hot | 0.02596 | 0.02785 | met on the schematic |
| high-gain conversion gain | at least 7.5, at most 12.5 | 8.6374 | mV/pe | ss_cold | 8.6374 | 10.681 | met on the schematic |
| low-gain INL, 1 to 200 pe | at most 1.5 | 0.741 | % | ff_hot | 0.0952 | 0.741 | met on the schematic |
| trim span at the preamplifier input | at least 0.45 | 0.47678 | V | ss_cold | 0.47678 | 0.56098 | met on the schematic |
| trim DNL | at most 1 | 0.0036 | LSB | ff_hot | 0.00147 | 0.0036 | met on the schematic |
| trim DNL over mismatch | at most 1 | 0.03743 | LSB | tt sample 1 | 0.02595 | 0.03743 | met on the schematic |
| threshold error from 0.5 pe after the search | at most 0.1 | 0.0532 | pe | tt | 0.0327 | 0.0532 | met on the schematic |
| threshold error from 0.5 pe after the search, over mismatch | at most 0.1 | 0.0474 | pe | tt sample 5 | 0.0083 | 0.0474 | met on the schematic |
| threshold before the search (reported) | no limit | 0.4907 | pe | tt | 0.4907 | 0.5229 | measured on the schematic (stretch) |
| threshold before the search over mismatch (reported) | no limit | 0.4146 | pe | tt sample 1 | 0.4146 | 0.6196 | measured on the schematic (stretch) |
| largest fine-threshold step | at most 0.15 | 0.0568 | pe | ss_cold | 0.0547 | 0.0568 | met on the schematic |
| fine-threshold range beyond 0.5 pe on its nearer side | at least 0 | 0.3687 | pe | tt | 0.3687 | 0.3979 | met on the schematic |
| fine-threshold range beyond 0.5 pe over mismatch | at least 0 | 0.2896 | pe | tt sample 1 | 0.2896 | 0.4067 | met on the schematic |
| input DC shift across power pulsing | at most 20 | 10.849 | mV | ff_hot | 10.239 | 10.849 | met on the schematic |
| gain error from 20 us after enable | at most 1 | 0.4481 | % | ff_hot | 0.0479 | 0.4481 | met on the schematic |
| fast-path time walk, 1 to 10 pe at high gain | at most 6 | 13.214 | ns | ss_cold | 9.352 | 13.214 | missed on the schematic (stretch) |
| Verilog-A slow path against transistors, 10 pe peak | at most 3 |  | % |  |  |  | not measured |
| preamplifier phase margin, high gain | at least 45 | 94.6 | deg | ss_cold | 94.6 | 98.53 | met on the schematic |
| preamplifier phase margin, low gain | at least 45 | 88.94 | deg | ss_cold | 88.94 | 95.11 | met on the schematic |
| trim buffer phase margin | at least 45 | 96.6 | deg | ss_cold | 96.6 | 97.75 | met on the schematic |
| slow-shaper amplifier phase margin | at least 45 | 99.36 | deg | ss_cold | 99.36 | 102.39 | met on the schematic |
| fast-shaper amplifier phase margin | at least 45 | 95.87 | deg | ss_cold | 95.87 | 110.24 | met on the schematic |
| bias start-up time from a supply ramp | at most 20 | 2.3755 | us | ss_cold | 0.57834 | 2.3755 | met on the schematic |
| search logic, self-checking bench failures | at most 0 |  |  |  |  |  | not measured |
| search logic, unknown outputs after reset | at most 0 |  |  |  |  |  | not measured |
| search logic, worst setup slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| search logic, worst hold slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| search logic, routing violations | at most 0 |  |  |  |  |  | not measured |
| fine-DAC reference loop phase margin | at least 45 | 85.82 | deg | ff_hot | 85.82 | 87.68 | met on the schematic |
| largest fine-threshold step, over mismatch | at most 0.15 | 0.0602 | pe | tt sample 3 | 0.0547 | 0.0602 | met on the schematic |
| fine-threshold steps that do not rise | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| fine-threshold steps that do not rise, over mismatch | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic |

## Commands

Run the main job, the whole channel at the typical corner with its
threshold search and pulses, which prints its figures:

    make channel

Run the tests, which are the Tcl measurement tests, the RTL test of the
search logic and the whole sign-off of `signoff/channel.toml`:

    make check

Both build everything from source first: every xschem schematic is netlisted
into `build/` with the kit's xschemrc, and the search logic is compiled for
ngspice's d_cosim with Verilator. `bash .ci/run` installs what the project
uses and runs `make check` in a clean tree.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design
machines. It runs every bench of `signoff/channel.toml` at the three locked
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
| `tests/` | tcltest cases, the RTL test, planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design failures |

## References

- SPIROC, a dedicated very front-end chip for an ILC prototype hadronic
  calorimeter with SiPM readout: the input DAC (sections I.C and II.A), the
  slow and fast paths (I.C, II.D) and power pulsing (I.F, I.G).
- KlauS version 2.0, design and measurements (Kirchhoff Institute for
  Physics, Heidelberg University): the 40 pF SiPM at gain 2.75e5 and the
  input-shift and recovery figures of power pulsing.
