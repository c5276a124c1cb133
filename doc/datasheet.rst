SiPM readout channel
====================

The channel reads one silicon photomultiplier (SiPM) on SKY130 at 1.8 V. A
charge preamplifier with two feedback settings takes the SiPM's charge at its
input IN, a CR-RC2 slow shaper gives the charge measurement at SLOW, and a
CR-RC fast shaper with a discriminator gives the trigger at TRIG. An 8-bit
trim DAC sets the DC level of IN, and so the overvoltage of the SiPM, whose
anode sits at the common negative bias. The discriminator's threshold is set
by a 4-bit fine DAC above a reference, and a small search logic trims it to
half a photoelectron (pe) on injected half-pe pulses.

The channel carries the SPIROC front end, built in 0.35 um SiGe for 5 V and
3.5 V, to this process. What changed, and why, is described at the end of
this datasheet.

::

   TRIM[7:0] -> trim_string -> trim_buffer -> trim_filter -> REF (+)
                                                                preamp_ota -> PA -+-> slow_shaper -> SLOW
   SiPM cathode ------------------------------------------- IN (-)               |
                   preamp_feedback (Cf 1 pF | Cf 20 pF + switch | Rf | shift) ---+-> fast_shaper -> FAST
                                                                                             |
                             VTH -> fine_dac (FINE[3:0]) -> VT -> discriminator (FAST > VT) -> TRIG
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
     - baseline 0.4 to 0.6 V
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
range of 15 to 39 pe, smallest at trim code 255 and ss_cold. GAIN low adds
20 pF, for about 0.5 mV a photoelectron and a linear range beyond 200 pe. The slow shaper's pole-zero network
follows the gain setting. The fast path is meant for high gain: the
threshold is trimmed and judged at high gain only.

Trimming the threshold
~~~~~~~~~~~~~~~~~~~~~~

After power-up, and again after any change of the trim code, supply or
temperature that matters to you, give ``thr_search`` a rising edge on START.
The logic tries each bit of FINE from the MSB down. For each bit it sets the
bit, waits 16 cycles for the fine DAC, arms a flag that any TRIG edge sets,
and raises CAL for one cycle. Your system must inject 0.5 pe into the SiPM
input at each rising edge of CAL (the benches fire 0.5 pe in the SiPM model).
If TRIG fires within 25 cycles, or was high already, the threshold is below
0.5 pe and the bit stays set; otherwise it is cleared. DONE rises after
about 4.6 us. The code found is the highest whose threshold lies below
0.5 pe in the search's own trials, and the step is about 0.05 pe. Measured
afterwards by charge bisection, the found code's threshold lies within
0.04 pe of 0.5 pe at every corner and mismatch sample, and can lie a little
above it: at trim code 255 and tt the search kept code 9, which bisection
puts at 0.520 pe. The search's trials follow one another on the CAL
staircase while each bisection trial starts from rest, and this difference
of 0.02 pe was not traced further.

Keep the injected charge clean of other hits during the search. A dark count
of 1 pe during a trial keeps a bit that should have been cleared.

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
     - 0.08
     - 0.78
     - 0.13
     - ns
     - high gain, FINE 8
   * - time walk, 1 to 10 pe, TMODE low
     - 8.03
     - 9.02
     - 7.22
     - ns
     - high gain, FINE 8
   * - threshold error from 0.5 pe after the search, TMODE high
     - 0.021
     - 0.021
     - 0.024
     - pe
     - worse of trim codes 0 and 255
   * - active power at rest, TMODE high
     - 2.973
     - 2.041
     - 4.297
     - mW
     - trim code 128, FINE 8
   * - active power at rest, TMODE low
     - 2.907
     - 2.000
     - 4.196
     - mW
     - trim code 128, FINE 8
   * - TRIG after the charge, 1 and 10 pe, TMODE high
     - 40.6, 40.5
     -
     -
     - ns
     - high gain, FINE 8
   * - TRIG after the charge, 1 and 10 pe, TMODE low
     - 19.0, 11.0
     -
     -
     - ns
     - high gain, FINE 8
   * - TRIG jitter at 1 pe, TMODE high (estimate)
     - 1.1
     -
     -
     - ns rms
     - noise at the comparator input over its slope

The walk, threshold and power figures come from ``signoff sim`` of the walk
and threshold_tmode benches on commit b008c95, the latency and jitter from
the trigger bench of ``datasheet/datasheet.toml`` at tt on commit 3f1e5da,
all with the extracted core and the other cells from their schematics.
Power at rest is the mean over the 250 ns before the first charge of a
transient that starts at the operating point. The jitter is the rms of the
``.noise`` spectrum at the comparator's input (1.44 mV) over the slope of
that node where it crosses after a 1 pe peak (1.32 mV/ns). It is an estimate, because ngspice's devices are
silent in transient, and it falls in proportion to the charge. The peak-timed
trigger trades jitter at 1 pe for walk, since FAST falls about three times
more slowly than it rises.

Power pulsing
~~~~~~~~~~~~~

PP_EN low turns off the shapers, the fine DAC and the discriminator, and
cuts every preamplifier branch to a tenth. The bias generator, the trim
chain and the level shift stay on, so IN keeps its DC level. Standby power
is 368 uW at 1.8 V, 219 uW at ss_cold and 656 uW at ff_hot. From 20 us
after PP_EN rises the slow gain is within 0.4 % of its value before
standby, and IN moves by at most 13.5 mV across the cycle. Take data and
trigger from 20 us after PP_EN rises.

Results
-------

The specification's rows, from ``signoff run signoff/channel.toml`` on commit
b5f26c0. Every bench simulates the drawn core (preamp_ota, preamp_feedback
and trim_buffer) from its extracted layout and the other blocks from their
schematics, which the table marks "extracted core". Min and max are taken
over the three corners (tt; ss at 1.62 V and -20 C; ff at 1.98 V and 70 C),
or over eight fixed-seed mismatch samples at tt where the row says so.
Typical is the tt value. The model row compares the Verilog-A slow-path
model, fitted at each corner, with the transistors. The logic rows come from
the RTL in Icarus and from the routed logic in OpenROAD, with no process
corner of the channel.

.. include:: results.rst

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
     - 88.52
     - 93.28
     - 97.99
     - deg
     - extracted
   * - trim buffer phase margin with its filter as load
     - at least 45
     - 92.14
     - 95.51
     - 98.7
     - deg
     - extracted

The same run extracts 499 fF of wiring on IN and 164 fF on PA, and the
three drawn cells measure 40124, 37022 and 1537 um2.

Further figures
---------------

These figures are not rows of the specification. They come from
``make datasheet`` on commit b5f26c0 (the configuration
``datasheet/datasheet.toml``, with the same extracted core and circuits as
the results above), at the three corners unless a line says otherwise. The
high-gain range comes from ``signoff sim datasheet/datasheet.toml hg_range
--corner tt,ss_cold,ff_hot`` on commit 7785dd8, the same circuits with the
range measured as below.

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
     - 40.65
     - 43.15
     - 44.67
     - mV
     - high gain, trim code 0 at tt, both codes for min and max
   * - fast-path noise at FAST (estimate)
     - 0.0430
     - 0.0470
     - 0.0510
     - pe rms
     - worse of trim codes 0 and 255
   * - noise-trigger rate at 0.5 pe (estimate)
     - 5e-22
     - 3e-17
     - 2e-13
     - Hz
     - Rice's formula, electronics only
   * - high-gain range, trim code 0
     - 26.3
     - 33.5
     - 39.3
     - pe
     - INL within 1 % up to it
   * - high-gain range, trim code 255
     - 15.1
     - 20.7
     - 21.5
     - pe
     - INL within 1 % up to it
   * - end of the supply ramp to IN within 1 mV
     - 112.6
     - 139.5
     - 166.8
     - us
     - 1 us ramp, trim code 128
   * - end of the supply ramp to the last TRIG edge
     - 1.58
     - 1.58
     - 5.93
     - us
     - 1 us ramp, FINE 8
   * - active power, settled
     - 2.00
     - 2.96
     - 4.40
     - mW
     - at rest, trim code 128, FINE 8
   * - standby power
     - 218.9
     - 368.1
     - 655.6
     - uW
     - PP_EN low, 90 us after it falls
   * - largest SiPM DC current for a low-gain range to 200 pe
     - 2.96
     -
     -
     - uA
     - ss_cold, trim code 255 only

Min and max are the lowest and highest of the three corners, so power is
lowest at ss_cold (1.62 V) and highest at ff_hot (1.98 V). The settled
active power at tt, 2.96 mW, is higher than the specification row's
2.91 mW, which the channel bench takes as the mean from the end of the
search to the end of its run, 25 to 33 us after the supply ramp, while IN
still lies about 50 mV below its final level. Both meet the specification's
3 mW at tt.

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
low-gain INL. Beyond it PA reaches the top of its swing. The
largest DC current is the SiPM current, at ss_cold and trim code 255, for
which the low-gain INL from 1 to 200 pe still meets the specification's
1.5 %: the current flows through Rf and lifts PA's rest level by about
115 mV a microampere.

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
52f6a6a.

Plots
-----

The plots are made by ``make plots`` (scripts in ``doc/plots/``) from the
runs that each caption names.

.. figure:: plots/pulses.png

   Slow pulses of 1, 3 and 10 pe at high gain and trim code 128, at the
   three corners (extracted core, ``make datasheet`` on commit b5f26c0).

.. figure:: plots/linearity.png

   Low-gain slow peaks from 1 to 200 pe at trim code 0, and their distance
   from the fitted line (extracted core, the sign-off run on b5f26c0).

.. figure:: plots/trim.png

   Trim DAC transfer to the preamplifier reference (schematic trim chain
   with the extracted trim buffer, the sign-off run on b5f26c0).

.. figure:: plots/threshold.png

   Fine threshold against FINE at tt. The lines are the fine DAC's levels,
   placed on the line through the thresholds of codes 0 and 15 found by
   charge bisection; the points are bisected thresholds, and the ring marks
   the code that the search found (extracted core, the sign-off run on
   b5f26c0).

.. figure:: plots/noise.png

   Slow-path output noise density at high gain and trim code 0, estimate
   from ``.noise`` (extracted core, the sign-off run on b5f26c0).

.. figure:: plots/core.png

   The drawn core from its GDS: preamp_ota, preamp_feedback and trim_buffer
   (``make layout`` on b5f26c0).

Changes from SPIROC
-------------------

The channel follows the SPIROC analogue core (SPIROC, a dedicated very
front-end chip for an ILC prototype hadronic calorimeter with SiPM readout,
section I.C) with three changes.

The bias trim spans about 0.5 V in place of the 4 V of SPIROC's 8-bit input
DAC (section II.A). On a 1.8 V supply the preamplifier input cannot swing
further and keep its input pair and output in saturation. A SiPM whose
overvoltage must move by more than 0.5 V needs its own bias from outside.

One charge preamplifier with two feedback capacitors replaces SPIROC's two
variable preamplifiers for high and low gain (section I.C). Its input pair
takes most of the channel's power, so a second one would break the 3 mW
budget. Cf of 1 pF and 21 pF, switched by GAIN, give the two ranges one at a
time, and the slow shaper's pole-zero network switches with them.

There is no analogue memory and no ADC. SPIROC stores charge and time in
16-deep switched-capacitor arrays and digitises them with a 12-bit Wilkinson
ADC (sections I.C and I.D). Here SLOW is an analogue output for the system
to sample.

Known limits
------------

With TMODE low, time walk from 1 to 10 pe at high gain is 8.03 ns at tt
(7.22 to 9.02 ns over the corners), above the specification's stretch goal
of 6 ns, which the peak-timed trigger (TMODE high) meets. Three
attempts on the preamplifier before layout and three on the fast shaper and
the discriminator after it are recorded with the design failures. What is
left is set mostly by the edge of PA, which the fast shaper can only
follow: a numerical estimate with an ideal comparator behind the same
shaper, on the probed PA edge, still gives 5.3 ns (design failures
record).

The high-gain range is small (15 to 39 pe) because PA carries 44 mV a
photoelectron in high gain. Use low gain for larger signals.

The trim span falls to about 0.459 V at ff, 1.62 V and 70 C, which still
meets the specification's 0.45 V (the crossings record).
