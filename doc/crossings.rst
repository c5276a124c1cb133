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

Run: ``make crossings`` on commit d45e2e2, 2026-12-21 (``signoff sim`` of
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
     - 0.94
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
     - 8.84
     - 8.72
     - 10.63
     - 8.91
   * -
     - slow-path noise (pe, estimate)
     - at most 0.1
     - 0.0268
     - 0.0281
     - 0.0230
     - 0.0280
   * -
     - phase margin, high gain (deg)
     - at least 45
     - 93.1
     - 90.7
     - 96.7
     - 87.5
   * -
     - phase margin, low gain (deg)
     - at least 45
     - 81.7
     - 79.3
     - 83.9
     - 75.1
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
     - 109.6
     - 98.5
     - 102.8
     - 102.2
   * -
     - time walk (ns, stretch)
     - at most 6
     - 9.69
     - 12.17
     - 7.80
     - 13.44
   * - fine_dac
     - largest fine step (pe)
     - at most 0.15
     - 0.054
     - 0.052
     - 0.050
     - 0.054
   * -
     - fine range beyond 0.5 pe (pe)
     - at least 0
     - 0.325
     - 0.319
     - 0.275
     - 0.372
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
     - 0.047
     - 0.036
     - 0.024
     - 0.047

Every limit holds at every crossing, so no block was mended and no row was
added for them. The stretch row of time walk, which gates nothing, is missed
here as it is at the locked corners, worst at fast transistors with slow
passives (13.4 ns).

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
