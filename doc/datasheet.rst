SiPM readout channel
====================

The channel reads one silicon photomultiplier (SiPM) on SKY130 at 1.8 V. A
charge preamplifier with two feedback settings takes the SiPM's charge at its
input IN, a CR-RC2 slow shaper gives the charge measurement at SLOW, and a
CR-RC fast shaper with a discriminator gives the trigger at TRIG. An 8-bit
trim DAC sets the DC level of IN, and so the overvoltage of the SiPM, whose
anode sits at the common negative bias. The discriminator's threshold is set
by a 4-bit fine DAC above a reference, and a small search logic trims it to
half a photoelectron (pe) on injected half-pe pulses. Three modes extend the
default channel: a peak-timed trigger (TMODE), four slow peaking times
(PEAK1, PEAK0) and a calibration injector into IN (CAL_EN, CAL_IN). In the
default setting (TMODE 0, PEAK 01, CAL_EN 0) the channel is the one that the
specification describes, and every row of the specification is read there.

The channel carries the SPIROC front end, built in 0.35 um SiGe for 5 V and
3.5 V, to this process. What changed, and why, is described at the end of
this datasheet.

::

   TRIM[7:0] -> trim_string -> trim_buffer -> trim_filter -> REF (+)
                                                                preamp_ota -> PA -+-> slow_shaper -> SLOW
   SiPM cathode ------------------------------------------- IN (-)               |
                   preamp_feedback (Cf 1 pF | Cf 20 pF + switch | Rf | shift) ---+-> fast_shaper -> FAST
                                                                                             |
                             VTH -> fine_dac (FINE[3:0]) -> VT -> discriminator (FAST > VT)
                                                                          | LE          | FAST
                                                                       zero_cross (TMODE) -> TRIG
   CAL_IN -> cal_inject (CAL_EN) -> IN          PEAK[1:0] -> slow_shaper
   bias_gen (PP_EN) feeds every block.    thr_search: TRIG, CLK -> FINE[3:0], CAL, DONE

A photoelectron is 44.06 fC, at a SiPM gain of 2.75e5. Every figure below is
for a SiPM of 40 pF with its quench resistors, as in the bench model.

Ports
-----

The analog channel is the SPICE subcircuit ``channel``.

.. list-table::
   :header-rows: 1
   :widths: 14 14 24 48

   * - Port
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - one supply for every block
   * - IN
     - analog
     - 0.14 to 0.66 V DC at 1.8 V
     - SiPM cathode and preamplifier input
   * - TRIM7 to TRIM0
     - digital in
     - CMOS
     - trim code; 0 gives the lowest IN level
   * - GAIN
     - digital in
     - CMOS
     - 1 high gain (Cf 1 pF), 0 low gain (Cf 21 pF)
   * - PP_EN
     - digital in
     - CMOS
     - 1 active, 0 standby
   * - VTH
     - analog in
     - about 0.5 V, low impedance
     - fast-shaper baseline, discriminator and fine-DAC reference
   * - FINE3 to FINE0
     - digital in
     - CMOS
     - fine threshold code, from the search logic
   * - SLOW
     - analog out
     - baseline 0.47 to 0.61 V
     - slow-shaper output, for up to 2 pF
   * - TRIG
     - digital out
     - CMOS
     - the trigger, for up to 20 fF: high while FAST lies above the
       threshold (TMODE low), or a pulse of about 40 ns after FAST's peak
       (TMODE high)
   * - TMODE
     - digital in
     - CMOS
     - 0 leading-edge trigger (default), 1 peak-timed trigger
   * - PEAK1, PEAK0
     - digital in
     - CMOS
     - slow peaking time: 00 50 ns, 01 100 ns (default), 10 150 ns,
       11 200 ns
   * - CAL_EN
     - digital in
     - CMOS
     - 1 connects the injection capacitor to IN
   * - CAL_IN
     - analog in
     - any level from VSS to VDD, low impedance
     - injection step; a fall of 44 mV injects about 1 pe

The search logic is the SystemVerilog module ``thr_search``, synthesised on
sky130_fd_sc_hd.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - 40 MHz clock
   * - RST_N
     - in
     - asynchronous reset, active low, released on a clock edge
   * - START
     - in
     - a rising edge starts a search
   * - TRIG
     - in
     - the discriminator output, asynchronous
   * - FINE[3:0]
     - out
     - fine threshold code, 8 after reset
   * - CAL
     - out
     - one-cycle strobe; the system injects 0.5 pe at each rising edge
   * - DONE
     - out
     - high from the end of a search to the start of the next

Operation
---------

Power-up
~~~~~~~~

Ramp VDD with PP_EN high (PP_EN may follow VDD) and the trim code applied.
The bias generator starts by itself within 2.5 us, and TRIG is quiet
within 6 us of the end of a 1 us supply ramp. IN then follows the trim
filter, whose corner lies below 10 kHz, and settles to within 1 mV 140 us
after the ramp at tt (113 to 167 us over the corners). Wait for IN to settle
before you trim the threshold or take data, because the SiPM's overvoltage
and the preamplifier's rest level follow it.

Setting the SiPM overvoltage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim code sets the DC level of IN. It moves from about 0.14 V at code 0
to about 0.66 V at code 255 at 1.8 V, in equal steps of about 2 mV, and
follows the supply, because the trim string is a divider of VDD. The
overvoltage of a SiPM is the common bias less the IN level, so a higher code
gives the SiPM a lower overvoltage. Set the common bias so that code 128
gives the nominal overvoltage, and trim each SiPM by up to about 0.25 V in
either direction. A change of trim code reaches IN through the trim filter,
so allow the settling time above after each change.

Gain
~~~~

GAIN high selects Cf of 1 pF, for about 10 mV a photoelectron at SLOW and a
range of 20 pe at trim code 0 but only 7 to 12 pe at trim code 255 (Known
limits). GAIN low adds
20 pF, for about 0.5 mV a photoelectron and a linear range beyond 200 pe. The slow shaper's pole-zero network
follows the gain setting. The fast path is meant for high gain: the
threshold is trimmed and judged at high gain only.

Trimming the threshold
~~~~~~~~~~~~~~~~~~~~~~

After power-up, and again after any change of the trim code, supply or
temperature that matters to you, give ``thr_search`` a rising edge on START.
The logic tries each bit of FINE from the MSB down. For each bit it sets the
bit, waits 16 cycles for the fine DAC, and then runs trials at that code.
Each trial arms a flag that any TRIG edge sets and raises CAL for one cycle.
Your system must inject 0.5 pe into the SiPM input at each rising edge of
CAL (the benches fire 0.5 pe in the SiPM model). A trial fires if TRIG rises
within the 16 cycles after CAL, or was high already when the flag was armed.
The bit stays set once 5 trials have fired and is cleared once 12 have not,
so at most 16 trials decide it.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Search timing
     - Cycles
     - At 40 MHz
   * - settling of the fine DAC, before a bit's first trial
     - 16
     - 400 ns
   * - CAL to CAL within a bit
     - 23
     - 575 ns
   * - a bit that fires at every trial
     - 127
     - 3.2 us
   * - a bit that never fires
     - 288
     - 7.2 us
   * - a whole search, START to DONE
     - 508 to 1520
     - 12.7 to 38 us

One trial is not enough, because the noise at the discriminator's input is
0.042 to 0.050 pe rms, about one fine step. A code that fires in 5 of 16
trials lies below 0.5 pe plus about half that noise, so the found code lies
on either side of 0.5 pe and a code 0.1 pe away is not taken on a few
unlucky trials. The threshold benches run noiseless transients, in which
every trial at a code answers alike: the found code's threshold, measured
afterwards by charge bisection, lies within 0.050 pe of 0.5 pe at
every corner and mismatch sample (the results table). The trials of a bit
come 575 ns apart, on the tails of the earlier pulses, so the search can
keep a code whose threshold lies just above 0.5 pe: FINE 8 at 0.502 pe at
trim code 255 and tt, in the threshold bench of the run behind the results
table.

With the noise, the search is judged by ``signoff/search.toml`` (an
estimate, since ngspice's devices are silent in transient). At trim code
128 its bench bisects the thresholds of codes 0, 8 and 15 on the channel,
places the other codes through them by the fine DAC's levels, and takes the
rms of FAST against VT from ``.noise`` over FAST's peak a photoelectron.
``thr_search`` then runs 1000 times in Icarus against those thresholds with
an independent Gaussian error of that rms on each trial's 0.5 pe. From
``signoff run signoff/search.toml`` on commit b7bb84b, with the extracted
core and the other cells from their schematics:

.. include:: results_search.rst

Keep the injected charge clean of other hits during the search. A dark count
during a trial makes it fire, and the counts absorb only a few such trials.

Peak-timed trigger
~~~~~~~~~~~~~~~~~~

With TMODE low, TRIG is the discriminator's output, and its edge comes later
for small charges than for large ones. With TMODE high, TRIG rises at a fixed
point of FAST's shape instead, where FAST falls after its peak. A CR
differentiates FAST into a node that rests at VTH, and a comparator fires as
that node falls through its rest level, about 10 ns after FAST's peak at tt
and 12 ns at ss_cold. The discriminator's output arms the trigger, so the
threshold is the one that the fine code sets, and you trim it with the same
search in either mode. TRIG is then a pulse of 38 ns at tt (25 to 61 ns
over the corners), which rises some 40 ns after the charge.

The comparator holds itself balanced at rest through a slow loop, so its
own offset moves neither the threshold nor the timing. The loop moves the
comparator's reference by at most 2.5 mV a microsecond (10 nA into 4 pF),
and it rests at VTH while TMODE is low. After TMODE rises it has only the
comparator's offset to take up, a few millivolts, but a channel that powers
up with TMODE high may need 0.2 ms to bring it from ground to VTH. These
times are from that slew rate, not from a simulation. Raise TMODE after
power-up, or wait 0.2 ms before you trim the threshold. With TMODE low the
trigger cell draws no current.

.. list-table::
   :header-rows: 1
   :widths: 38 10 10 10 10 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Conditions
   * - time walk, 1 to 10 pe, TMODE high
     - 0.13
     - 0.70
     - 0.20
     - ns
     - high gain, FINE 8
   * - time walk, 1 to 10 pe, TMODE low
     - 8.88
     - 10.00
     - 8.00
     - ns
     - high gain, FINE 8
   * - threshold error from 0.5 pe after the search, TMODE high
     - 0.036
     - 0.050
     - 0.030
     - pe
     - worse of trim codes 0 and 255
   * - the same with the noise on each trial (estimate), TMODE high
     - 0.060
     - 0.062
     - 0.030
     - pe
     - trim code 128, 1000 searches
   * - active power at rest, TMODE high
     - 2.751
     - 1.895
     - 3.973
     - mW
     - trim code 128, FINE 8
   * - active power at rest, TMODE low
     - 2.684
     - 1.854
     - 3.872
     - mW
     - trim code 128, FINE 8
   * - TRIG after the charge, 1 and 10 pe, TMODE high
     - 41.6, 41.5
     - 48.1, 47.4
     - 35.6, 35.8
     - ns
     - high gain, FINE 8
   * - TRIG after the charge, 1 and 10 pe, TMODE low
     - 21.8, 12.9
     - 24.7, 14.6
     - 19.4, 11.4
     - ns
     - high gain, FINE 8
   * - TRIG jitter at 1 pe, TMODE high (estimate)
     - 1.12
     -
     -
     - ns rms
     - noise at the comparator input over its slope

The walk, threshold, power and latency figures come from the walk and
threshold_tmode benches of ``signoff run signoff/channel.toml`` on commit
b7bb84b, the threshold with noise from the search_noise_tmode bench of
``signoff run signoff/search.toml`` on the same commit (Trimming the
threshold), and the jitter from the trigger bench of ``make datasheet`` at
tt on commit 2b78f4b, all with the extracted core and the other cells from
their schematics. The threshold with TMODE high is the one that LE's edge
arms, so it equals the leading-edge threshold at every corner. Over eight
fixed-seed mismatch samples at tt its error after the search is 0.024 to
0.047 pe (``make threshold-tmode`` on commit cb30965, outside CI). Power at rest is
the mean over the 250 ns before the first charge of a transient that starts
at the operating point. The jitter is the rms of the ``.noise`` spectrum at
the comparator's input (1.44 mV) over the slope of that node where it
crosses after a 1 pe peak (1.29 mV/ns). It is an estimate, because
ngspice's devices are silent in transient, and it falls in proportion to
the charge. The peak-timed trigger trades jitter at 1 pe for walk, since
FAST falls about three times more slowly than it rises.

Slow peaking time
~~~~~~~~~~~~~~~~~

PEAK1 and PEAK0 choose the slow shaper's peaking time: 00 50 ns, 01 100 ns
(the default, and the specification's setting), 10 150 ns and 11 200 ns.
Peaking time is counted from the charge to the peak of SLOW at high gain.
The 150 and 200 ns settings lengthen the shaper's two low-pass poles and
keep its pole-zero network, so SLOW's baseline moves with the trim code as
in the default; only 50 ns also shortens the pole-zero pole. Every switch
that sets a time constant stays under 1 % of its resistor at ss_cold. The
50 ns setting gives shorter pulses for higher hit rates, at about 1.5 times
the default's noise; the longer settings give longer pulses at about the
default's noise. Change PEAK while the channel is idle: the benches start
each setting from its own operating point, and the time that SLOW takes to settle after a change of
setting has not been measured.

.. list-table::
   :header-rows: 1
   :widths: 12 14 18 18 19 19

   * - PEAK
     - Corner
     - Peaking (ns)
     - Gain (mV/pe)
     - Noise (pe rms)
     - Baseline (V)
   * - 00
     - tt
     - 51.4 / 50.3
     - 9.88 / 10.11
     - 0.0275 / 0.0284
     - 0.494 / 0.531
   * - 00
     - ss_cold
     - 60.9 / 60.3
     - 9.10 / 9.15
     - 0.0256 / 0.0265
     - 0.493 / 0.527
   * - 00
     - ff_hot
     - 43.7 / 42.1
     - 10.49 / 10.93
     - 0.0293 / 0.0304
     - 0.492 / 0.533
   * - 01
     - tt
     - 102.5 / 100.7
     - 10.28 / 10.23
     - 0.0178 / 0.0185
     - 0.481 / 0.583
   * - 01
     - ss_cold
     - 123.2 / 123.5
     - 9.19 / 9.01
     - 0.0165 / 0.0173
     - 0.477 / 0.568
   * - 01
     - ff_hot
     - 85.8 / 82.3
     - 11.48 / 11.40
     - 0.0190 / 0.0198
     - 0.482 / 0.594
   * - 10
     - tt
     - 153.0 / 150.5
     - 10.32 / 10.14
     - 0.0178 / 0.0184
     - 0.475 / 0.599
   * - 10
     - ss_cold
     - 184.5 / 183.9
     - 9.20 / 8.97
     - 0.0167 / 0.0176
     - 0.470 / 0.582
   * - 10
     - ff_hot
     - 126.2 / 122.4
     - 11.66 / 11.37
     - 0.0188 / 0.0194
     - 0.474 / 0.611
   * - 11
     - tt
     - 202.9 / 200.3
     - 9.55 / 9.33
     - 0.0186 / 0.0193
     - 0.475 / 0.599
   * - 11
     - ss_cold
     - 244.6 / 243.8
     - 8.45 / 8.17
     - 0.0176 / 0.0186
     - 0.470 / 0.582
   * - 11
     - ff_hot
     - 166.1 / 162.3
     - 10.86 / 10.53
     - 0.0195 / 0.0201
     - 0.474 / 0.611

Each cell gives trim code 0, then trim code 255, from the peak bench of
``signoff run signoff/channel.toml`` on commit ba1ef4c (extracted core, the
other cells from their schematics; noise is an estimate from ``.noise``).
The peaking time holds its 10 % at tt only. Every time constant of the
shaper is a poly resistor against a MIM capacitor, and at ss_cold both sit
high, at ff_hot both low, so each setting peaks about 20 to 23 % late at
ss_cold and 14 to 19 % early at ff_hot; the project's rows ``peaking_50`` to
``peaking_200`` stand in the pending list (Known limits). Gain and noise
hold their rows in every setting. The slow peaking record
(``doc/peaking.rst``) gives the design, the noise by contributor before and
after the rework of the shaper, and the low-gain INL in every setting: 0.04
to 0.30 % at 100, 150 and 200 ns, but 2.4 to 3.0 % at 50 ns, which misses
the specification's 1.5 % (Known limits).

Calibration injection
~~~~~~~~~~~~~~~~~~~~~

With CAL_EN high, a 1 pF MIM capacitor joins IN through about 6.4 kohm and
a series switch, and a fall of CAL_IN injects its charge into the
preamplifier as a SiPM would: 1 pe for each 44 mV of fall, at the typical
corner. Hold CAL_IN at a steady level (the benches use 1 V) from a low
impedance, raise CAL_EN, wait 1 us for SLOW to settle, then step CAL_IN
down, with an edge of 0.5 ns or slower as the benches use. Lower CAL_EN
before CAL_IN returns, or the return injects the same charge with the
opposite sign: the bench returns CAL_IN 1 us after CAL_EN falls, which
moves SLOW by under 0.002 pe. With CAL_EN low
the injector's node sits at the trim buffer's output, the level of IN, so
enabling and disabling move IN by little; the two switches break before
they make.

The MIM density spreads over the corners, so the charge per volt is
0.9996, 1.124 and 0.882 pC/V at tt, ss_cold and ff_hot: use the injector for relative
checks (the gain ratio of two channels, linearity, a dead channel), not as
an absolute charge. The specification's threshold search keeps its 0.5 pe
trials on SiPM charge for that reason.

.. list-table::
   :header-rows: 1
   :widths: 38 10 10 10 10 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Unit
     - Conditions
   * - SLOW step on enabling or disabling
     - 0.027
     - 0.031
     - 0.027
     - pe
     - at most 0.1 (project row), FINE 8
   * - TRIG edges on enabling or disabling
     - 0
     - 0
     - 0
     -
     - none allowed (project row), FINE 8
   * - slow-path noise, injector enabled (estimate)
     - 0.0188
     - 0.0176
     - 0.0201
     - pe rms
     - at most 0.1 (project row), high gain
   * - injected charge per volt of CAL_IN fall
     - 0.9996
     - 1.1241
     - 0.8820
     - pC/V
     - reported
   * - SLOW peak of a 44.06 mV fall over a SiPM photoelectron's
     - 0.997
     - 1.118
     - 0.885
     -
     - reported, high gain
   * - leakage into IN, injector disabled
     -
     -
     - 2.8
     - pA
     - at most 1000 (project row), at ff_hot only
   * - dead time between the two switches
     - 0.76
     - 1.16
     - 0.61
     - ns
     - gates through 0.3 V, both edges

From the cal and cal_noise benches of ``signoff run signoff/channel.toml``
on commit ba1ef4c (extracted core, the other cells from their schematics).
Each step and the noise are the worse of trim codes 0 and 255.

Power pulsing
~~~~~~~~~~~~~

PP_EN low turns off the shapers, the fine DAC and the discriminator, and
cuts every preamplifier branch to a tenth. The bias generator, the trim
chain and the level shift stay on, so IN keeps its DC level. The
peak-timed trigger's comparator is off with TMODE low, and the injector
draws nothing. Standby power is 300.8 uW at 1.8 V, 213.6 uW at ss_cold and
430.9 uW at ff_hot (the power-up bench of ``make datasheet`` on commit
2b78f4b, with the circuits of ba1ef4c). From 20 us after PP_EN rises the
slow gain is within 0.14 % of its value before standby, and IN moves by at
most 13.7 mV across the cycle (the pulsing bench of the sign-off run on
ba1ef4c). Take data and trigger from 20 us after PP_EN rises.

Results
-------

The specification's rows, and the project's own rows of the modes, from
``signoff run signoff/channel.toml`` on commit b7bb84b, which ended SIGNOFF
OPEN on the four peaking-time rows alone (Known limits). Every bench
simulates the drawn core (preamp_ota, preamp_feedback and trim_buffer) from
its extracted layout and the other blocks from their schematics, which the
table marks "extracted core". Min and max are taken over the three corners
(tt; ss at 1.62 V and -20 C; ff at 1.98 V and 70 C), or over eight
fixed-seed mismatch samples at tt where the row says so. Typical is the tt
value. The specification's rows are read in the default setting (TMODE 0,
PEAK 01, CAL_EN 0). The model row compares the Verilog-A slow-path model,
fitted at each corner, with the transistors. The logic rows come from the
RTL in Icarus and from the routed logic in OpenROAD, with no process corner
of the channel.

.. include:: results.rst

The project's own rows, for the modes and the default setting's tighter
noise, from the same run:

.. include:: results_own.rst

The drawn core's own rows, from ``signoff run signoff/core.toml`` on the same
commit, hold the preamplifier and the trim buffer on their extracted
layouts with the loops broken where the channel closes them:

.. list-table::
   :header-rows: 1
   :widths: 40 14 10 10 10 8 18

   * - Quantity
     - Limit
     - Min
     - Typical
     - Max
     - Unit
     - From
   * - preamplifier phase margin at high gain, 40 pF source
     - at least 45
     - 87.53
     - 92.43
     - 97.28
     - deg
     - extracted
   * - trim buffer phase margin with its filter as load
     - at least 45
     - 88.02
     - 91.38
     - 94.83
     - deg
     - extracted

The core bench loads the trim buffer with the disabled calibration injector
and PA with both shapers' inputs as the channel does. The same run extracts
499 fF of wiring on IN and 164 fF on PA, and the three drawn cells measure
40124, 37022 and 1537 um2.

Further figures
---------------

These figures are not rows of the specification. They come from
``make datasheet`` on commit 2b78f4b (the configuration
``datasheet/datasheet.toml``, with the circuits of ba1ef4c: the same
extracted core and schematics as the results above), at the three corners
unless a line says otherwise, in the default setting.

.. list-table::
   :header-rows: 1
   :widths: 38 10 10 10 10 22

   * - Figure
     - Min
     - Typical
     - Max
     - Unit
     - Conditions
   * - FAST peak a photoelectron
     - 39.12
     - 41.52
     - 43.19
     - mV
     - high gain, trim code 0 at tt, both codes for min and max
   * - fast-path noise at FAST (estimate)
     - 0.0431
     - 0.0469
     - 0.0508
     - pe rms
     - worse of trim codes 0 and 255
   * - noise-trigger rate at 0.5 pe (estimate)
     - 6e-22
     - 2e-17
     - 1e-13
     - Hz
     - Rice's formula, electronics only
   * - high-gain range, trim code 0
     - 20.4
     - 20.7
     - 21.3
     - pe
     - INL within 1 % up to it
   * - high-gain range, trim code 255
     - 6.8
     - 6.8
     - 12.0
     - pe
     - INL within 1 % up to it (Known limits)
   * - end of the supply ramp to IN within 1 mV
     - 113.2
     - 139.5
     - 166.8
     - us
     - 1 us ramp, trim code 128
   * - end of the supply ramp to the last TRIG edge
     - 2.08
     - 3.00
     - 6.25
     - us
     - 1 us ramp, FINE 8
   * - active power, settled
     - 1.853
     - 2.684
     - 3.872
     - mW
     - at rest, trim code 128, FINE 8
   * - standby power
     - 213.6
     - 300.8
     - 430.9
     - uW
     - PP_EN low, 90 us after it falls
   * - largest SiPM DC current for a low-gain range to 200 pe
     - 3.07
     -
     -
     - uA
     - ss_cold, trim code 255 only

Min and max are the lowest and highest of the three corners, so power is
lowest at ss_cold (1.62 V) and highest at ff_hot (1.98 V). The settled
active power is the specification row's figure: the channel bench reads it
from a second run that starts at the settled operating point, and the
power-up bench reads the same 2.684 mW at tt once IN has settled.

The fast-path noise is the rms of the ``.noise`` spectrum at FAST, with
every device of the channel and the SiPM model, over the FAST peak of one
photoelectron. The noise-trigger rate follows from Rice's formula for
Gaussian noise, the rate of upward crossings of a level u above the mean,

.. math::

   \nu(u) = \sqrt{\frac{\int f^2 S(f)\, df}{\int S(f)\, df}}
            \exp\left(-\frac{u^2}{2 \sigma^2}\right),

with S the one-sided density and u half the FAST peak of one photoelectron.
Both are estimates, because ngspice's devices are silent in transient. The
rate is that of the electronics alone. A SiPM's own dark counts fire a 0.5 pe
threshold at the sensor's dark-count rate, which is far higher.

The high-gain range is the largest charge up to which the slow peaks stay
within 1 % of their best-fit line, measured as the specification measures
low-gain INL. At both trim codes the slow shaper's input buffer limits it
before PA does, most at trim code 255 (Known limits). The largest DC current is the SiPM current, at ss_cold and trim
code 255, for which the low-gain INL from 1 to 200 pe still meets the
specification's 1.5 %: the current flows through Rf and lifts PA's rest
level by about 115 mV a microampere.

Power and block currents
------------------------

Active power in each mode, and the supply current of each block in the
default setting, from the power bench of ``signoff run
signoff/channel.toml`` on commit ba1ef4c at tt (extracted core, the other
cells from their schematics). The bench puts a sense source in each
block's supply and reads an operating point at trim code 128 and FINE 8.

.. list-table::
   :header-rows: 1
   :widths: 50 16 16

   * - Setting
     - Power (mW)
     - Limit (mW)
   * - default (TMODE 0, PEAK 01, CAL_EN 0)
     - 2.684
     - 3 (specification); aim 2.7
   * - peak-timed trigger (TMODE 1)
     - 2.751
     - 3
   * - 50 ns peaking (PEAK 00)
     - 2.685
     - 3
   * - 150 ns peaking (PEAK 10)
     - 2.684
     - 3
   * - 200 ns peaking (PEAK 11)
     - 2.684
     - 3
   * - injector enabled (CAL_EN 1)
     - 2.684
     - 3

.. list-table::
   :header-rows: 1
   :widths: 40 16 44

   * - Block
     - Current (uA)
     - What it feeds
   * - preamp_ota
     - 869.4
     - the preamplifier: input pair, folding branches and output stage
   * - fast_shaper
     - 343.2
     - the CR-RC fast shaper and its output stage, FAST
   * - slow_shaper
     - 114.9
     - the pole-zero buffer, the Sallen-Key stage and the follower at SLOW
   * - discriminator
     - 65.8
     - preamplifier, comparator, second stage and output inverters
   * - bias_gen
     - 38.8
     - the reference and its mirrors (41.3 with TMODE high)
   * - trim_buffer
     - 34.2
     - the follower that drives REF through the trim filter
   * - fine_dac
     - 20.0
     - the reference loop and the resistor ladder of VT
   * - preamp_feedback
     - 3.4
     - the level shift of the feedback network
   * - trim_string
     - 1.5
     - the 256-tap divider of VDD
   * - zero_cross
     - 0.0
     - 34.4 with TMODE high
   * - cal_inject
     - 0.0
     - switches only
   * - all
     - 1491.2
     - 2.684 mW at 1.8 V

The preamplifier takes more than half of the channel's current, most of it
in its input pair and folding branches, which set the slow path's noise.
The fast shaper's current sets FAST's edges, which set the walk of both
triggers. The peak-timed trigger's comparator draws its current only with
TMODE high, and the injector draws none.

Noise by contributor
--------------------

Shares of the slow path's output noise power at high gain, trim code 0 and
tt in the default setting, from the noise_sources bench of ``make
datasheet`` on commit 2b78f4b (extracted core, every device of the channel
and the SiPM model; ``.noise`` with every device's contribution saved).
The total is 182.4 uV rms at SLOW, about 0.018 pe for the 10.3 mV a
photoelectron that the peak bench reads at the same code and corner.

.. list-table::
   :header-rows: 1
   :widths: 40 16 44

   * - Block
     - Share (%)
     - Largest devices
   * - preamp_ota
     - 60.3
     - folding sinks X5 and X6 (L 3 um) 44.3 %, input pair X1 and X2 9.6 %
   * - slow_shaper
     - 18.9
     - R1 4.6 %, RB0 2.5 %, RPZ 2.4 %, follower load MNB4 1.7 %
   * - preamp_feedback
     - 9.8
     - the level shift's sinks X35 and X3 5.7 %, its gate device X36 2.4 %
   * - SiPM model (bench)
     - 6.7
     - the quench resistors
   * - bias_gen
     - 3.6
     - the reference's MN1 and MP1 2.2 %
   * - trim_filter
     - 0.6
     - its resistor
   * - every other cell
     - under 0.1
     -

The slow shaper's own resistors and follower gave almost two thirds of the
slow-path noise power before its rework for the modes (250 uV rms at SLOW
on the noise bench at tt on commit 7ed212a, from the design review of the
modes); they now give under a fifth, below the preamplifier, whose folding
sinks set the limit. Noise figures are
estimates from ``.noise``.

Slow-path model
---------------

A Verilog-A model of the slow path (``model/slow_path.va``) stands in for the
transistors in records too long to simulate at transistor level. Its
parameters are fitted at each corner from block simulations of the
preamplifier and the slow shaper, and its 10 pe peak agrees with the
transistors to within the model row of the table above. The model and its
records are described in the slow-path model record (``doc/model.rst``).
Two records from it matter to users. The model's low-gain INL from 1 to
200 pe is below 0.04 % at every corner, which says no more than that the
shaper is linear, since the model's only nonlinearity is the fitted PA
compression. With 10 pe pulses every 500 ns the slow peak stands 1.2 % high
at tt (2.9 % at ss_cold) on the tail of the previous pulse, and 12 % at
250 ns, so allow about 1 us between hits at high gain where 1 % matters.
Both are model figures from ``make model-linearity model-train`` on commit
52f6a6a, before the slow shaper's rework and the model's output pole, and
have not been made again since.

Plots
-----

The plots are made by ``make plots`` (scripts in ``doc/plots/``) from the
runs that each caption names.

.. figure:: plots/pulses.png

   Slow pulses of 1, 3 and 10 pe at high gain and trim code 128, at the
   three corners (extracted core, the pulses bench of ``make datasheet`` run
   alone on commit b7bb84b).

.. figure:: plots/linearity.png

   Low-gain slow peaks from 1 to 200 pe at trim code 0, and their distance
   from the fitted line (extracted core, the sign-off run on b7bb84b).

.. figure:: plots/trim.png

   Trim DAC transfer to the preamplifier reference (schematic trim chain
   with the extracted trim buffer, the sign-off run on b7bb84b).

.. figure:: plots/threshold.png

   Fine threshold against FINE at tt. The lines are the fine DAC's levels,
   placed on the line through the thresholds of codes 0 and 15 found by
   charge bisection; the points are bisected thresholds, and the ring marks
   the code that the search found (extracted core, the sign-off run on
   b7bb84b).

.. figure:: plots/noise.png

   Slow-path output noise density at high gain and trim code 0, estimate
   from ``.noise`` (extracted core, the sign-off run on b7bb84b).

.. figure:: plots/core.png

   The drawn core from its GDS: preamp_ota, preamp_feedback and trim_buffer
   (``make layout`` on ba1ef4c, the layout unchanged since b5f26c0).

Changes from SPIROC
-------------------

The channel follows the SPIROC analogue core (SPIROC, a dedicated very
front-end chip for an ILC prototype hadronic calorimeter with SiPM readout,
section I.C) with three changes, and adds its modes.

The bias trim spans about 0.5 V in place of the 4 V of SPIROC's 8-bit input
DAC (section II.A). On a 1.8 V supply the preamplifier input cannot swing
further and keep its input pair and output in saturation. A SiPM whose
overvoltage must move by more than 0.5 V needs its own bias from outside.

One charge preamplifier with two feedback capacitors replaces SPIROC's two
variable preamplifiers for high and low gain (section I.C). Its input pair
takes most of the channel's power, so a second one would break the 3 mW
budget. Cf of 1 pF and 21 pF, switched by GAIN, give the two ranges one at a
time, and the slow shaper's pole-zero network switches with them.

The modes follow SPIROC where it offers the same choice. Its slow shapers
are variable from 50 to 175 ns (section I.C); here PEAK selects 50, 100,
150 or 200 ns. Its charge measurements are made with injected charge
(section II.C); here the injector puts a charge into IN through CAL_EN and
CAL_IN. SPIROC times each hit by storing a 300 ns ramp when its trigger
fires (section I.C), and a leading-edge trigger moves that time with the
charge; the peak-timed trigger gives a time mark that barely moves.

There is no analogue memory and no ADC. SPIROC stores charge and time in
16-deep switched-capacitor arrays and digitises them with a 12-bit Wilkinson
ADC (sections I.C and I.D). Here SLOW is an analogue output for the system
to sample.

Known limits
------------

With TMODE low, time walk from 1 to 10 pe at high gain is 8.88 ns at tt
(8.00 to 10.00 ns over the corners), above the specification's stretch goal
of 6 ns, which the peak-timed trigger (TMODE high) meets with 0.13 to
0.70 ns. Three attempts on the preamplifier before layout and three on the
fast shaper and the discriminator after it are recorded with the design
failures. What is left is set mostly by the edge of PA, which the fast
shaper can only follow: a numerical estimate with an ideal comparator
behind the same shaper, on the probed PA edge, still gives 5.3 ns (design
failures record).

The slow peaking time holds its 10 % in every setting at tt only: each
setting peaks 20 to 23 % late at ss_cold and 14 to 19 % early at ff_hot
(123.5 and 82.3 ns in the default setting), because every time constant of
the shaper is a poly resistor against a MIM capacitor and both move the
same way at those corners. Three attempts are recorded with the design
failures, and the four rows ``peaking_50`` to ``peaking_200`` stand in
the pending list with these figures. Gain and noise, which the
specification holds, are met in every setting at every corner.

At 50 ns peaking the low-gain INL from 1 to 200 pe is 2.4 to 3.0 % over
the corners (``make inl-peak`` on commit 96b4906), above the
specification's 1.5 %, which holds in the default setting; its cause was
not traced. Use 100 ns or longer for low-gain measurements.

In the 150 and 200 ns settings SLOW's baseline reaches 0.611 V at ff_hot
and trim code 255, above the 0.6 V that the project's reported row aims
at.

The high-gain range fell with the reworked slow shaper: 20.4 to 21.3 pe at
trim code 0 but 6.8 pe at tt, 8.4 pe at ss_cold and 12.0 pe at ff_hot at
trim code 255, against 15 to 21 pe there before. The shaper's pole-zero
node rests higher at high trim codes, and on large charges its input
buffer first slews (10 pe peaks 9 % high at tt) and then runs out of input
range (20 pe 20 % low). One attempt (a smaller Miller capacitor) is in the
design failures record; the buffer is to be reworked before the slow
shaper is drawn. Use low gain above about 7 pe at high trim codes.

The trim span falls to 0.4749 V at ss, 1.62 V and 70 C and to 0.4764 V at
ff, 1.62 V and 70 C, which keep 5.5 and 5.9 % above the specification's
0.45 V (``make crossings`` on commit 96b4906, the crossings record).

The long records of the slow-path model (linearity to 200 pe and pulse
trains) were made before the slow shaper's rework and have not been made
again since.
