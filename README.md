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

RESULTS_TABLE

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
