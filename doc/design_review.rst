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

Review of the modes
-------------------

The plan of the three modes was reviewed against the built channel's
schematics and records, with hand calculations on the recorded time
constants. The numbers below continue this table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - A CR-differentiated FAST crosses VTH 8.6 to 11.1 ns after FAST's
       peak, when a 0.5 pe trial near the threshold has already taken LE
       low. A trigger gated by LE's level had a threshold of VT over 0.58
       to 0.78 of the peak and steps of 0.072 to 0.097 pe.
     - serious
     - LE's rising edge arms a latch in zero_cross, the crossing sets TRIG
       and a timeout clears it, so that TRIG's threshold is LE's.
     - The project's row ``tmode_threshold`` (threshold bench in TMODE at
       every corner), and the logic bench's peak-timed cases (TRIG 45 and
       60 ns after CAL).
   * - 18
     - The crossing's slope is FAST's falling slope, 1.7 to 1.9 mV/ns at
       1 pe, so 4 mV of offset and the comparator's overdrive spread gave
       3.4 to 4.7 ns of walk, and a 100 to 230 uA comparator put active
       power at 3.14 to 3.37 mW.
     - serious
     - No built-in offset, large input devices, a walk target of 3 ns, and
       the comparator's current found outside the fast shaper.
     - The project's rows ``tmode_walk`` (every corner) and
       ``tmode_power`` (tt).
   * - 19
     - With the pole-zero zero at Rf Cf, longer pole-zero poles raise its
       DC gain from PA to 0.33 and 0.44, so at 200 ns SLOW's baseline
       spans 0.43 to 0.74 V.
     - serious
     - 150 and 200 ns lengthen the Sallen-Key poles alone, and only 50 ns
       shortens the pole-zero pole.
     - SLOW's baseline at trim codes 0 and 255 in every PEAK setting,
       printed by the peaking bench.
   * - 20
     - MIM density spreads from 1.778 to 2.231 fF/um2 over the corners and
       a sharp CAL_IN edge peaks FAST higher than the SiPM's release, so a
       search on injected charge could miss by 0.21 pe at ss_cold.
     - serious
     - The specification's search stays on SiPM charge. The injector has a
       7 kohm series resistor for a SiPM-like edge and serves relative
       checks, and its charge per volt is given at every corner.
     - The injector bench's charge per volt and injected-to-SiPM ratio at
       every corner (reported).
   * - 21
     - With CI held at VSS, closing the series switch draws 1 pF times IN's
       level (2.9 to 16.5 pe), and an overlap of both switches shorts IN to
       VSS.
     - serious
     - While disabled, CI sits at the trim buffer's output, and the two
       switches break before they make.
     - The project's rows ``cal_enable_step`` and ``cal_no_trigger`` at
       trim codes 0 and 255, every corner, and the planted fault that
       holds CI at VSS.
   * - 22
     - Every mode repeating every row would take CI to about 106 minutes.
     - minor
     - Each mode repeats only the rows it moves, on short benches. Longer
       records (low-gain INL in every PEAK setting, the TMODE search over
       mismatch) are make targets.
     - The CI time in the closing note of the landing.
   * - 23
     - A switch in series with the 50 ns setting's resistors must stay
       under 1 % of them at nodes near 1 V, where standard-Vt gates reach
       8 kohm at ss_cold and 1.62 V.
     - minor
     - Peaking switches that stay under 1 % of their resistor at every
       corner, their capacitance counted against CB.
     - Peaking time and gain in every PEAK setting at ss_cold.
   * - 24
     - The plan's block currents summed to 2.89 mW against 2.96 mW measured
       and named no cut toward 2.7 mW.
     - minor
     - The block currents are measured on the settled channel, and the cut
       is chosen from them.
     - The power bench (every block in every mode, tt) and the
       ``active_power`` row on the settled channel.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The active power row read 2.907 mW while IN was still about 50 mV
       below its level, and the power-up bench read 2.963 mW settled, 28 uA
       more.
     - minor
     - The 28 uA came from FINE2 to FINE0 left open in the power-up deck,
       whose fine-DAC inverters floated near mid-rail. The deck drives FINE
       8, and the channel bench takes active power from a second run that
       starts at the settled operating point.
     - ``active_power`` and ``main_function`` (channel bench), and the
       power bench.
   * - 26
     - At trim code 255 and tt the search kept FINE 9, bisected at
       0.520 pe, above the highest code below 0.5 pe.
     - minor
     - The bench's CAL staircase glitched at each carry and injected a
       charge doublet that peaked FAST 4.7 % high on the fourth trial. It
       now counts in a thermometer code.
     - ``threshold_trimmed`` and ``threshold_trimmed_mismatch``, whose
       search and bisection now agree, and the design failures record.
   * - 27
     - The slow shaper's own resistors and follower gave about two thirds
       of the slow-path noise, and CB (0.21 pF) alone about 140 uV of kT/C
       against 10 mV a pe.
     - minor
     - The reworked slow shaper, whose Sallen-Key impedances are lower.
     - The project's row ``noise_hg_default``, at most 0.02 pe at every
       corner.
   * - 28
     - The trim span kept 2 % of margin at ff, 1.62 V and 70 C, and the
       switch tree's part was never isolated.
     - minor
     - The tree takes no part (the tap equals its string node within
       0.1 uV). The loss came from end resistors narrower than the units.
       They are now of the units' width, and the span fraction is 0.2945.
     - ``trim_span`` at every corner, and the crossings record at ff,
       1.62 V and 70 C.
   * - 29
     - The OTA schematic called its tail reference 1/50 of the tail, the
       README named two runs for its figures, the wire-load capacitors
       were plain capacitors, 664 lines of block benches ran nowhere, and
       the schematics connected every pin by label.
     - minor
     - The comment reads 1/70, the README names one run, the wire loads are
       parasitic capacitor symbols, the block benches are gone, and the
       new or reworked cells (zero_cross, cal_inject, slow_shaper) draw
       their wires along the signal path. Cells changed only in a size or
       by one output (bias_gen, discriminator, trim_string) still connect
       by label.
     - No bench: the schematics' comments and parasitic symbols, the
       README and the removed folder stand as they are. The netlists of
       the reworked cells come from ``make netlists`` in every CI run.
   * - 30
     - ``make channel`` ran for about 9 minutes and printed only its two
       figures.
     - minor
     - It says how long it takes, prints the found code, each charge's
       trigger delay and slow peak, and draws a picture of the run beside
       its log.
     - Running ``make channel``.
   * - 31
     - After the slow shaper's rework, the high-gain range at trim code
       255 fell to 6.8 pe at tt (12.0 pe at ff_hot), against 15 to 21 pe
       before: the input buffer slews and then leaves its input range as
       the pole-zero node passes 1 V.
     - serious
     - None in this landing: one attempt is recorded with the design
       failures, and the buffer is to be reworked before the slow shaper
       is drawn. The datasheet gives the range and the limit.
     - The hg_range figure of ``make datasheet`` (outside CI, no row).
   * - 32
     - One 0.5 pe trial decided each bit while the noise was about one fine
       step, so up to 7.8 % of searches ended beyond 0.1 pe (estimate).
     - serious
     - A bit is kept at 5 fires and cleared at 12 misses.
     - ``threshold_noisy`` rows.
