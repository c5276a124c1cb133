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

Run: ``make crossings`` on commit b5f26c0, 2026-12-21 (``signoff sim`` of
the benches startup, stability, trim, gain, walk, noise and threshold). The
drawn core (preamp_ota, preamp_feedback, trim_buffer) is simulated from its
extracted layout, every other block from its schematic. Noise is an estimate
from ``.noise``. The search logic has no corner and is not run here.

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
     - 0.95
     - 1.23
     - 2.33
     - 0.49
   * - trim_string, trim_buffer, trim_filter
     - trim span (V)
     - at least 0.45
     - 0.4586
     - 0.4743
     - 0.4789
     - 0.5586
   * -
     - trim DNL (LSB)
     - at most 1
     - 0.0108
     - 0.0037
     - 0.0017
     - 0.0026
   * - trim_buffer
     - phase margin (deg)
     - at least 45
     - 95.5
     - 96.7
     - 95.0
     - 98.2
   * - preamp_ota, preamp_feedback
     - high-gain conversion gain (mV/pe)
     - 7.5 to 12.5
     - 8.82
     - 8.73
     - 10.62
     - 8.91
   * -
     - slow-path noise (pe, estimate)
     - at most 0.1
     - 0.0267
     - 0.0281
     - 0.0230
     - 0.0280
   * -
     - phase margin, high gain (deg)
     - at least 45
     - 92.9
     - 91.6
     - 96.1
     - 88.9
   * -
     - phase margin, low gain (deg)
     - at least 45
     - 82.2
     - 79.8
     - 84.6
     - 75.7
   * - slow_shaper
     - phase margin (deg)
     - at least 45
     - 104.6
     - 99.4
     - 104.0
     - 97.7
   * - fast_shaper
     - phase margin (deg)
     - at least 45
     - 97.4
     - 100.9
     - 91.3
     - 107.7
   * -
     - time walk (ns, stretch)
     - at most 6
     - 7.31
     - 9.26
     - 5.67
     - 10.10
   * - fine_dac
     - largest fine step (pe)
     - at most 0.15
     - 0.059
     - 0.053
     - 0.053
     - 0.055
   * -
     - fine range beyond 0.5 pe (pe)
     - at least 0
     - 0.386
     - 0.325
     - 0.322
     - 0.386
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
     - 87.3
     - 87.0
     - 86.6
   * - discriminator
     - threshold error after the search (pe)
     - at most 0.1
     - 0.006
     - 0.014
     - 0.023
     - 0.044

Every limit holds at every crossing, so no block was mended and no row was
added for them. The stretch row of time walk, which gates nothing, is missed
here as it is at the locked corners except ss with fast passives (5.67 ns),
worst at fast transistors with slow passives (10.1 ns).

Trim span at fast, hot and low supply
-------------------------------------

The thinnest margin is the trim span at ff, 1.62 V and 70 C: 0.4586 V
against 0.45 V, 8.6 mV or 1.9 %. The trim buffer follows its tap to within
0.8 mV there, so the margin is held by the string alone. Its taps are fixed
fractions of VDD, 0.2889 of VDD between code 0 and code 255 by design, so at
the lowest supply the limit needs a fraction of at least 0.2778.

In these runs and the locked ones the fraction lies between 0.282 (ff, 70 C)
and 0.296 (ss, -20 C), and at tt it is 0.2887. It follows the transistor
corner and the temperature and hardly the resistor corner (0.2831 with low
resistors, 0.2821 with high ones, both ff at 70 C), so the string's ratio is
most likely pulled by its switch tree rather than set by its own resistors.
An operating point of the trim deck at ff, 1.62 V and 70 C, with the string's
nodes printed, shows them at 0.0783 and 0.3618 of VDD for the lowest and
highest tap, against 0.0778 and 0.3667 by design, so the loss is in the
string and not in the buffer. The leakage path inside the tree was not
isolated. A fraction 2 % lower than at ff and 70 C would miss the limit.
