Selectable slow peaking
=======================

The slow shaper's peaking time is set by the two inputs PEAK1 and PEAK0.
Peaking time is counted from the charge (the SiPM model's FIRE step) to the
peak of SLOW at high gain. The default, 01, is the specification's setting.

.. list-table::
   :header-rows: 1
   :widths: 10 12 26 26 26

   * - PEAK
     - Peaking
     - Pole-zero network
     - Sallen-Key low pass
     - Other switches
   * - 00
     - 50 ns
     - R1B on: pole near 17 ns, DC gain 0.07
     - RA0 and RB0, CA 0.15 pF, CB 0.31 pF
     - follower's 5 pF load off
   * - 01
     - 100 ns
     - R1 alone: pole 87 ns, DC gain 0.35
     - RA0 and RB0, CA 0.80 pF, CB 1.50 pF
     - RG divides the signal by 0.54
   * - 10
     - 150 ns
     - R1C and CXS on: pole 87 ns, DC gain 0.23
     - RA0 + RA1 and RB0 + RB1, CA 1.21 pF, CB 1.00 pF
     -
   * - 11
     - 200 ns
     - as at 150 ns
     - RA0 + RA1 and RB0 + RB1, CA 4.91 pF, CB 1.07 pF, Q near 0.9
     -

Drive PEAK1 and PEAK0 as CMOS levels. The benches start each setting from
its own operating point, so the time that SLOW takes to settle after a
change of setting has not been measured.

Design
------

The pole-zero network (C1 0.30 pF from PA, RPZ for the 200 ns preamplifier
decay) drives an input buffer, a two-stage amplifier with a PMOS input
pair. The buffer frees the pole-zero node, so its resistors no longer feed
the Sallen-Key stage, and the Sallen-Key stage runs at a lower impedance than
before (RA0 and RB0 6.45 kohm, CB up to 1.5 pF). The follower at SLOW drives
a 5 pF capacitor of its own, which narrows its noise band. The buffer's loop
closes through the ports BUF and BUF_FB and the follower's through OUT and
FB, so the stability bench breaks each at the level above.

A longer shaping needs more signal area from the pole-zero network, and that
area follows its DC gain, which also sets how far SLOW's baseline moves with
the trim code. The 150 and 200 ns settings therefore keep the pole-zero pole
of the default and lengthen the Sallen-Key poles alone. The default's
resistor R1 gives a DC gain of 0.35 and its signal is divided by RG, for a
DC gain of 0.19 at SLOW. The 150 and 200 ns settings switch R1C across R1 for
the DC gain of 0.23 that the channel had before the modes, and CXS onto the
pole-zero node so that its pole stays at 87 ns. At 200 ns the low pass is
set near Q = 0.9, which brings the gain back to about 9.5 mV/pe at the cost
of a small undershoot. At 50 ns the shortened pole-zero pole and the
follower without its 5 pF load win back the preamplifier's rise.

Every switch that carries the current of a time constant was sized to stay
below 1 % of its resistor at ss_cold, from an operating point of the switch
alone at its node's rest voltage: 57 ohm for the LVT shorts of RA1 and RB1
against 6.45 kohm, about 40 ohm for the CA switches at their FB end, 25 ohm
for the CB switches to VSS, and 0.37 kohm for R1B's switch at VREF against
57 kohm. Their capacitance is part of every tuned value.

The cell takes 115 uA at tt (81 uA at ss_cold, 160 uA at ff_hot), against
117 uA before: 5 uA in the bias reference, 20 and 30 uA in the buffer's two
stages and 65 uA in the follower.

Results
-------

The peaking time, gain, noise and baseline of every setting at every corner
and at trim codes 0 and 255, from the peak bench of ``signoff run
signoff/channel.toml`` on commit ba1ef4c (the slow shaper from its
schematic, the drawn core from its extraction, the preamplifier's reference
at 9 uA), are tabulated once, in the datasheet's section on the slow
peaking time.

The peaking time holds its 10 % at tt only. Every time constant of the
shaper is a res_high_po resistor against a MIM capacitor, and at ss_cold
both sit high (at ff_hot both low), so each setting peaks 20 to 23 % late
at ss_cold and 14 to 19 % early at ff_hot. The design failures record gives
the three attempts. SLOW's baseline reaches 0.611 V at ff_hot and trim code
255 in the 150 and 200 ns settings, as the default setting did before the
modes.

On the noise bench, the default setting reads 0.0185 pe at tt, 0.0173 pe at
ss_cold and 0.0198 pe at ff_hot (sign-off run of ba1ef4c), against 0.0257,
0.0247 and 0.0264 pe before the rework (0.0182, 0.0170 and 0.0195 pe on
commit 339cec4, with the preamplifier's reference at 10 uA). Shares of the output noise power at tt and trim code
0, from ``noise ... 1`` with ``save all`` on the noise bench's deck, are
below: 250 uV for 9.98 mV a pe before (commit da6e176), 181 uV for
10.34 mV a pe after (commit 339cec4).

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Source
     - Before
     - After
   * - slow shaper, resistors
     - 46.8 % (RB 33.4 %)
     - 10.9 % (R1 4.7 %, RPZ 2.5 %)
   * - slow shaper, amplifiers
     - 17.8 % (follower)
     - 8.0 % (follower 5.6 %, buffer 2.4 %)
   * - slow shaper, switches
     - under 0.1 %
     - 0.3 %
   * - preamp_ota
     - 23.6 %
     - 58.7 % (folding sinks 43.2 %)
   * - preamp_feedback
     - 6.2 %
     - 10.1 %
   * - SiPM model's quench resistors
     - 2.8 %
     - 7.0 %
   * - bias_gen
     - 2.4 %
     - 4.3 %

The preamplifier's folding sinks now set the limit. Their series noise rises
as the peaking time falls, which is why ff_hot, where the default setting
peaks at 81 ns, reads highest.

The phase margins of the slow shaper's two loops in every setting, from the
stability bench of the sign-off run of ba1ef4c, are at least 75.85 degrees
for the follower and 65.1 degrees for the buffer (ff_hot). The Verilog-A
model agrees with the transistors within 0.50 to 1.88 % over the three
corners (model bench, same run).

Low-gain linearity in every setting
-----------------------------------

``make inl-peak`` runs the inl bench with PEAK looped, at the three corners,
outside CI.

From ``make inl-peak`` on commit 96b4906 (the circuits of ba1ef4c): the
low-gain INL from 1 to 200 pe, worse of trim codes 0 and 255, against the
specification's 1.5 %, which its row holds in the default setting only.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - PEAK
     - tt (%)
     - ss_cold (%)
     - ff_hot (%)
     - 200 pe peak at tt (mV)
   * - 00 (50 ns)
     - 2.746
     - 2.437
     - 2.982
     - 137.8
   * - 01 (100 ns)
     - 0.298
     - 0.251
     - 0.294
     - 98.3
   * - 10 (150 ns)
     - 0.058
     - 0.043
     - 0.074
     - 99.1
   * - 11 (200 ns)
     - 0.161
     - 0.203
     - 0.110
     - 93.3

The 50 ns setting misses 1.5 % at every corner. It is kept as a recorded
failure: its cause was not traced in this landing. The slow shaper's input
buffer, which slews on fast, large edges at the pole-zero node and limits
the high-gain range (design failures record), is the first suspect, since
the 50 ns setting's pole-zero pole of 17 ns gives that node its fastest
edge. Use the 100 to 200 ns settings where low-gain linearity matters.
