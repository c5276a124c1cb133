Design review
=============

The plan of the channel was reviewed before any design work by reviewers who
had no part in it, and a second reading of the plan and the specification
added two cases later. Each finding below was shown with a concrete failing
case. The fix is in the design, and the last column names the test or run
that covers it. No limit of the specification was eased for any of them.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The level-shift resistor sat in series with Rf, so the high-gain decay
       was 300 ns against a pole-zero network set for 200 ns. At ff_hot the
       high-gain slow peak came out 9 % high and low-gain pulses kept 44 % of
       their peak 1 us later.
     - serious
     - R_LS (100 kohm) is part of the DC path, with Rf of 100 kohm, for
       200 ns at high gain. Low gain switches Rf_LG across Rf for about
       2.2 us, and GAIN switches the slow shaper's pole-zero resistor to
       match.
     - ``gain_hg`` at every corner (gain bench). The inl bench prints the
       low-gain tail 1 us after the 200 pe peak.
   * - 2
     - A constant-gm level-shift current in a poly resistor fell to 0.14 V
       at ss_cold, so at trim code 0 PA rested on the folded cascode's floor.
     - serious
     - I_LS is a V/R current from a resistor of the same type as R_LS, which
       holds the shift between 0.22 and 0.31 V.
     - The gain, inl, stability and pulsing benches run at trim codes 0 and
       255 and print the worse, at every corner.
   * - 3
     - The fast shaper passed DC from PA, so its baseline moved by 110 mV
       (2.7 pe) across the trim range. At TRIM 255 TRIG was stuck high.
     - serious
     - The fast shaper is AC coupled from PA, so its baseline is VTH plus its
       own offset.
     - The threshold bench at trim codes 0 and 255, at every corner and over
       mismatch.
   * - 4
     - FAST was 28 to 33 mV/pe once PA carried the shaper inputs, and the
       fine LSB was a constant-gm current in a resistor, so the step reached
       0.10 to 0.12 pe and the trimmed error passed 0.1 pe.
     - serious
     - The fast gain is about 6.2 (41 mV/pe), and the fine-DAC unit current
       is VTH over a resistor matched to the load resistor, so the LSB is a
       resistor ratio of VTH.
     - ``fine_step``, ``threshold_trimmed`` and
       ``threshold_trimmed_mismatch``.
   * - 5
     - The search armed its trigger flag when the watch window opened, after
       CAL. A threshold below 0.4 pe fired inside the CAL cycle, the edge was
       lost and the search ended at code 0.
     - serious
     - The flag is cleared and armed in the last settle cycle, stays armed
       through CAL and the window, and TRIG already high at arming counts as
       fired.
     - The RTL test (TRIG edges 5, 20, 26 and 590 ns after CAL, and TRIG high
       before CAL) and the threshold bench at every corner.
   * - 6
     - With VT = VTH + code x LSB, code 0 compared the FAST baseline with
       itself, so TRIG could stay high and the bisection had no crossing.
     - serious
     - One LSB cell is always on, so VT = VTH + (code + 1) x LSB. The
       bisection reports a threshold at or below 0 when TRIG is high before
       the pulse.
     - ``fine_cover`` and ``fine_cover_mismatch``, and the tcltest case
       ``bisect-high``.
   * - 7
     - The CI estimate left out the threshold bench's many transients, the
       fault reruns, the extracted core and the build.
     - minor
     - The threshold bench replaces the trim string's switch tree with a
       source of the string's output resistance, low-gain charges start from
       the operating point, and the fault aims at a short bench.
     - The CI time of each landing.
   * - 8
     - Twenty-one MIM units with dummies and a 3 mm input pair do not fit
       in 200 um by 150 um.
     - minor
     - The core is planned at 250 um by 200 um.
     - The cells' area figures in ``signoff run`` of ``signoff/core.toml``:
       40124, 37022 and 1537 um2, about 78,700 um2 in all, which still
       exceeds the plan's 250 um by 200 um. The OTA's gate area alone is
       about 30,000 um2 and the feedback cell's array of 45 units, dummies
       included, about 28,000 um2.
   * - 9
     - A REF filter capacitor under about 4 pF lets the input pair's gate
       charge at PP_EN move IN by more than 20 mV.
     - minor
     - The filter capacitor is at least 10 pF.
     - ``pulse_input_shift``.
   * - 10
     - Cutting only the preamplifier tail in standby left 0.7 mA in the
       folding branches.
     - minor
     - Every preamplifier branch drops to 10 % in standby, while I_LS and the
       trim buffer stay on.
     - The pulsing bench, which prints the standby supply current.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - A fine-step figure taken from codes 0, 8 and 15 averages over seven or
       eight codes. One oversized cell (a step of 0.165 pe) passes, and the
       trimmed error can then reach 0.165 pe on a channel whose offset puts
       0.5 pe at that step.
     - serious
     - The threshold bench takes VT at all 16 codes from operating points,
       converts it with the measured FAST gain, and reports the largest
       adjacent step as ``step_pe``. It counts every step that does not rise.
     - ``fine_step`` and the project's rows ``fine_step_mismatch``,
       ``fine_monotonic`` and ``fine_monotonic_mismatch``.
   * - 12
     - The fine DAC forces VTH across a resistor with an amplifier, a loop
       with no stability row. With 500 kohm and 0.4 pF inside it, a margin
       near 30 degrees can ring out before any pulse is measured.
     - serious
     - The loop closes through a wire between two ports of the fine DAC, and
       the stability bench breaks it there with its real load.
     - The project's row ``fine_dac_phase_margin`` (45 degrees, every
       corner).

Review of the first channel
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The CI script compared the project with the shared lock itself, so
       it named a folder outside the clone and could not run where that
       folder is absent.
     - serious
     - The step is gone. ``signoff run`` compares the lock where there is
       one.
     - The lock check of ``signoff run`` on both configurations, and the
       clean-clone CI run with nothing beside it.
   * - 14
     - The drawn core's locked limits were not copied into the project, so
       the lock check of every configuration failed once they were locked.
     - serious
     - ``signoff/core.limits.toml`` is an unchanged copy, included by
       ``signoff/core.toml``.
     - The lock check of ``signoff run`` on both configurations.
   * - 15
     - The corners were held closed although no block had been run at the
       crossings that the ranges allow (fast and hot at low supply, slow and
       hot at low supply, passives against transistors).
     - serious
     - ``make crossings`` runs each block's shortest bench at four extra
       corners, outside CI.
     - The crossings record, with every block, crossing, figure and limit.
   * - 16
     - PA took about 30 ns from 10 % to 90 %, so FAST peaked 37 ns after
       the charge and time walk read 9.4 to 13.2 ns against 6 ns, and the
       Cf_LG array's bottom plates were to sit on PA in the layout.
     - minor
     - Three recorded attempts on PA before the sizes were frozen: the Cf_LG
       switch moved to PA so that the array hangs on IN at high gain, and a
       tail of 0.72 mA. A shorter input pair was tried and not kept.
       Three more after layout, on the fast shaper (a shorter CR-RC, more
       gain and current) and the discriminator (a lighter input pair),
       brought walk to 7.95 ns at tt. The PA edge sets most of what is
       left.
     - The stretch row ``time_walk`` (printed, gates nothing) and the
       design failures record.
