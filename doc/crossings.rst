Crossings
=========

The locked corners pair fast transistors with a high supply and heat, and
slow ones with a low supply and cold. The specification's ranges (1.62 to
1.98 V, -20 to 70 C) allow other crossings, so each block's shortest bench
is run once at four more corners, outside CI:

.. list-table::
   :header-rows: 1
   :widths: 22 14 12 10 18

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``ff_low_supply``
     - ff
     - 1.62 V
     - 70 C
     - low
   * - ``ss_hot``
     - ss
     - 1.62 V
     - 70 C
     - high
   * - ``ss_passives_low``
     - ss
     - 1.62 V
     - -20 C
     - low
   * - ``ff_passives_high``
     - ff
     - 1.98 V
     - 70 C
     - high

The corners are defined in ``crossings/crossings.toml``, which includes the
channel's own configuration, so the benches, cells and extracted core are
the same as in sign-off. Run them with::

    make crossings

Results
-------

Run: ``make crossings`` on commit 96b4906, 2026-12-21 (``signoff sim`` of
the benches startup, stability, trim, gain, walk, noise and threshold), in
the default setting. The stability bench ran out of its 30 minutes at
ss_hot and ss_passives_low in that run, while other runs shared the
machine, and was run again at those two corners (``signoff sim
crossings/crossings.toml stability``, same commit). At ss_passives_low it
ended; at ss_hot it ran out of time again with 56 of its 88 sweeps
written, so the phase margins at ss, 1.62 V and 70 C were not measured and
stand as "timed out" below. The drawn core (preamp_ota, preamp_feedback,
trim_buffer) is simulated from its extracted layout, every other block from
its schematic. Noise is an estimate from ``.noise``. The search logic has no
corner and is not run here. The threshold bench, which runs the logic in
d_cosim, was run again at the four crossings on commit b7bb84b, after each
bit came to be decided by counted trials (``signoff sim
crossings/crossings.toml threshold``), and gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 16 20 12 10 10 10 10

   * - Block
     - Figure
     - Limit
     - ff, 1.62 V, 70 C
     - ss, 1.62 V, 70 C
     - ss, passives low
     - ff, passives high
   * - bias_gen
     - start-up time (us)
     - at most 20
     - 0.94
     - 1.24
     - 2.41
     - 0.53
   * - trim_string, trim_buffer, trim_filter
     - trim span (V)
     - at least 0.45
     - 0.4764
     - 0.4749
     - 0.4796
     - 0.5804
   * -
     - trim DNL (LSB)
     - at most 1
     - 0.0125
     - 0.0034
     - 0.0017
     - 0.0027
   * - trim_buffer
     - phase margin (deg)
     - at least 45
     - 92.1
     - timed out
     - 91.8
     - 94.3
   * - preamp_ota, preamp_feedback
     - high-gain conversion gain (mV/pe)
     - 7.5 to 12.5
     - 11.41
     - 9.33
     - 10.93
     - 9.56
   * -
     - slow-path noise (pe, estimate)
     - at most 0.1
     - 0.0203
     - 0.0193
     - 0.0178
     - 0.0188
   * -
     - phase margin, high gain (deg)
     - at least 45
     - 89.8
     - timed out
     - 93.2
     - 85.5
   * -
     - phase margin, low gain (deg)
     - at least 45
     - 81.0
     - timed out
     - 84.4
     - 73.7
   * - slow_shaper
     - follower phase margin, every PEAK setting (deg)
     - at least 45
     - 76.1
     - timed out
     - 83.6
     - 78.3
   * -
     - input buffer phase margin, every PEAK setting (deg)
     - at least 45
     - 65.6
     - timed out
     - 70.5
     - 69.2
   * -
     - slow-path noise, default setting (pe, estimate)
     - at most 0.02
     - 0.0203
     - 0.0193
     - 0.0178
     - 0.0188
   * - fast_shaper
     - phase margin (deg)
     - at least 45
     - 98.4
     - timed out
     - 92.7
     - 109.7
   * -
     - leading-edge walk (ns, reported)
     - none
     - 8.31
     - 10.20
     - 6.80
     - 11.45
   * - zero_cross
     - peak-timed walk (ns)
     - at most 3
     - 0.01
     - 0.28
     - 0.56
     - 0.70
   * -
     - offset loop phase margin (deg)
     - at least 45
     - 79.2
     - timed out
     - 66.2
     - 81.5
   * - fine_dac
     - largest fine step (pe)
     - at most 0.15
     - 0.062
     - 0.055
     - 0.055
     - 0.057
   * -
     - fine range beyond 0.5 pe (pe)
     - at least 0
     - 0.428
     - 0.377
     - 0.383
     - 0.411
   * -
     - steps that do not rise
     - at most 0
     - 0
     - 0
     - 0
     - 0
   * -
     - reference loop phase margin (deg)
     - at least 45
     - 86.8
     - timed out
     - 87.0
     - 86.6
   * - discriminator
     - threshold error after the search (pe)
     - at most 0.1
     - 0.033
     - 0.027
     - 0.050
     - 0.047

Every limit of the specification that was measured holds at every crossing
(the phase margins at ss, 1.62 V and 70 C were not measured). The project's own
row for the default setting's noise, at most 0.02 pe, is missed at ff,
1.62 V and 70 C with 0.0203 pe (0.0198 pe at ff_hot). It is listed here and
not mended: the preamplifier's folding sinks set it (datasheet, noise by
contributor), and more preamplifier current would spend the power aim. The
leading-edge walk, a reported row, reads 6.80 to 11.45 ns here; the
peak-timed walk, which the stretch row of time walk reads, holds 3 ns at
every crossing.

Trim span at fast, hot and low supply
-------------------------------------

On commit b5f26c0 the thinnest margin was the trim span at ff, 1.62 V and
70 C: 0.4586 V against 0.45 V, 1.9 %. The trim buffer followed its tap to
within 0.8 mV there, so the margin was held by the string alone: its taps
are fixed fractions of VDD, 0.2889 of VDD between code 0 and code 255 by
design then, and at the lowest supply the limit needs at least 0.2778.

The switch tree takes no part: at that corner the tap equals its string
node within 0.1 uV, and the tree leaks 0.48 nA against the string's
1.48 uA (operating points of the trim deck, outside the project). The loss
came from the string's two end resistors, which were 0.35 um wide against
1.41 um for the units, so the ff corner's narrower poly raised them by
about 3 % and the units by under 1 %. The end resistors are now of the
units' width, and the span fraction is 0.2945 (taps at 0.075 and 0.370 of
VDD). The run above reads 0.4764 V at ff, 1.62 V and 70 C (5.9 % margin),
and the thinnest crossing is now ss, 1.62 V and 70 C at 0.4749 V (5.5 %).
The design failures record gives the figures at the locked corners.
