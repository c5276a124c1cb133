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

From the peak bench (``signoff sim signoff/channel.toml peak``) on commit
339cec4, the slow shaper from its schematic and the drawn core from its
extraction. Each cell gives trim code 0, then trim code 255. Noise is an
estimate from ``.noise``.

.. list-table::
   :header-rows: 1
   :widths: 10 14 19 19 19 19

   * - PEAK
     - Corner
     - Peaking (ns)
     - Gain (mV/pe)
     - Noise (pe)
     - Baseline (V)
   * - 00
     - tt
     - 50.0 / 49.0
     - 10.13 / 10.33
     - 0.0269 / 0.0277
     - 0.494 / 0.530
   * - 00
     - ss_cold
     - 59.3 / 58.8
     - 9.33 / 9.37
     - 0.0250 / 0.0259
     - 0.493 / 0.527
   * - 00
     - ff_hot
     - 42.6 / 41.1
     - 10.77 / 11.17
     - 0.0287 / 0.0297
     - 0.492 / 0.532
   * - 01
     - tt
     - 100.4 / 98.9
     - 10.34 / 10.29
     - 0.0175 / 0.0182
     - 0.482 / 0.581
   * - 01
     - ss_cold
     - 120.8 / 121.2
     - 9.24 / 9.07
     - 0.0162 / 0.0170
     - 0.478 / 0.569
   * - 01
     - ff_hot
     - 83.8 / 80.8
     - 11.56 / 11.47
     - 0.0188 / 0.0195
     - 0.483 / 0.591
   * - 10
     - tt
     - 150.7 / 148.6
     - 10.33 / 10.16
     - 0.0176 / 0.0182
     - 0.476 / 0.597
   * - 10
     - ss_cold
     - 182.0 / 181.6
     - 9.21 / 8.98
     - 0.0166 / 0.0173
     - 0.471 / 0.583
   * - 10
     - ff_hot
     - 124.1 / 120.8
     - 11.66 / 11.40
     - 0.0187 / 0.0192
     - 0.476 / 0.608
   * - 11
     - tt
     - 200.6 / 198.5
     - 9.54 / 9.33
     - 0.0185 / 0.0192
     - 0.476 / 0.597
   * - 11
     - ss_cold
     - 242.2 / 241.6
     - 8.44 / 8.17
     - 0.0175 / 0.0184
     - 0.471 / 0.583
   * - 11
     - ff_hot
     - 164.1 / 160.8
     - 10.83 / 10.53
     - 0.0194 / 0.0200
     - 0.476 / 0.608

The peaking time holds its 10 % at tt only. Every time constant of the
shaper is a res_high_po resistor against a MIM capacitor, and at ss_cold
both sit high (at ff_hot both low), so each setting peaks about 22 % late at
ss_cold and 19 % early at ff_hot. The design failures record gives the three
attempts. SLOW's baseline reaches 0.608 V at ff_hot and trim code 255 in the
150 and 200 ns settings, as the default setting did before the modes.

On the noise bench, the default setting reads 0.0182 pe at tt, 0.0170 pe at
ss_cold and 0.0195 pe at ff_hot (commit 339cec4), against 0.0257, 0.0247
and 0.0264 pe before. Shares of the output noise power at tt and trim code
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
stability bench on commit 339cec4, are at least 75.9 degrees for the
follower and 65.1 degrees for the buffer (ff_hot). The Verilog-A model
agrees with the transistors within 1.9 % (model bench, the three corners).

Low-gain linearity in every setting
-----------------------------------

``make inl-peak`` runs the inl bench with PEAK looped, at the three corners,
outside CI.

INL_PEAK_TABLE
