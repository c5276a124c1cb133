Design failures
===============

Each failure met while the first channel was built, with its cause and its
fix. Figures are from schematic simulations at the corner named.

Preamplifier
------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Open-loop gain of 42 dB.
     - A low-Vt PMOS load has a gm/gds of about 25 at 0.3 V.
     - The cascode load is standard-Vt pfet_01v8.
   * - Gain short of 60 dB at the PA floor (59.5 dB at ff_hot).
     - The input pair's output conductance and the folding sinks load the
       folding node.
     - Sinks at L 3 um in weak inversion, cascodes at L 1.5 um, folding
       nodes near 0.14 V.
   * - Loop too slow with cascodes at L 4 um.
     - 8.5 pF of cascode gate on the folding node.
     - Cascodes back at L 1.5 um.
   * - Tail current anywhere from 393 to 540 uA.
     - Mirror error from single-finger references and DIBL.
     - References of two or more fingers, replica cascodes, tail at L 2 um.
   * - The VGS/R level-shift reference oscillated near 8 MHz after a PA step.
     - Positive feedback inside the VGS/R loop.
     - A 0.85 pF MOS capacitor on its internal node.
   * - The OTA bias stayed off after a supply ramp.
     - With the cascode gate at 0 V the cascoded IB reference blocks IB.
     - Start-up device M30.
   * - The VGS/R level-shift reference had a phase margin of 24 degrees
       (tt, trim code 0, high gain) once its loop was broken at a port.
     - Its dominant pole, 0.85 pF on the drain of the VGS device, left the
       crossing near 4 MHz, among the follower and mirror poles.
     - The loop closes through the ports LS_DRIVE and LS_GATE, so that the
       stability bench measures it, and the capacitor is 7.7 pF.
   * - A level shift from (VDD - VSG)/R spans 0.205 to 0.29 V over corners.
     - The supply enters the shift directly.
     - I_LS is VGS/R, which holds 0.238 to 0.262 V.
   * - Kit model error (negative Pclm) at ss.
     - Devices at L 20 um fall in a bin with a bad parameter.
     - No device in the design is longer than 16 um.
   * - In the channel, the OTA took about 13 us after a supply ramp to come
       up, and then drove PA to the rail with 2.4 mA before settling near
       16 us (tt).
     - The 10 uA reference charged the folding sinks' gate line, about
       115 pF, by itself, and the cascode on the IB diode had its gate on a
       line that was still at 0 V, so no reference current flowed until a
       start-up device lifted it.
     - A follower (M33 with the diode load M35) drives the sink gate line
       through M34, whose conductance scales with IB, and the IB cascodes
       take their gate from that line. The OTA now settles 1.5 to 2.2 us
       after IB arrives, and the start-up device is gone.
   * - The start-up bench read 0.8 us at tt with the slow OTA above.
     - It loaded bias_gen with small NMOS diodes, not with the cells it
       feeds.
     - The bench loads bias_gen with every receiving cell, wired as in the
       channel. The original OTA then reads 12.9 us at tt and 19.4 us at
       ss_cold, the present one 0.81 and 2.38 us.
   * - A first buffered gate line gave 31 to 45 degrees of bias-loop margin
       in standby, and IN moved 35 mV when IB stepped from 10 to 1 uA.
     - A fixed resistor between the follower and the sink gate line.
     - The pass device M34 and the diode load M35, 71 to 73 degrees at every
       corner.

Preamplifier speed before layout
--------------------------------

PA took about 30 ns from 10 % to 90 % and peaked 62 ns after the charge, so
FAST peaked 37 ns after it and the stretch row of time walk read 11.06 ns at
tt (9.35 to 13.21 ns over the corners) against 6 ns. Three attempts were
made on PA before the core's sizes were frozen for layout. Walk figures at
tt come from the walk deck with PA and FAST probed, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - Result
     - Kept or not
   * - 1. Load on PA: the Cf_LG switch moves from the IN side to the PA
       side, and a keeper ties the array's free plate to IN at high gain,
       so that the twenty units and their bottom plates hang on IN (44 pF)
       rather than on PA. Cf_HG turns its bottom plate to IN too. The two
       shaper input capacitors were also tried at half their size, with
       their resistors doubled.
     - Walk 10.78 ns (from 11.06). The schematic has no bottom-plate
       capacitance, so it cannot show the array's plates on PA. In the
       extracted core PA now sees only the switch's junctions from the
       array (26 fF from clg), not its bottom plates. No extracted run of
       the old arrangement was made. Halving the shaper inputs made walk worse (11.64 ns),
       since FAST lost gain, and taking both shaper loads off PA altogether
       only shortened the PA rise from 31 to 27 ns. PA's rise is set by
       (C_in + C_f) / g_m, not by its load.
     - The switch move is kept. The shaper inputs are unchanged.
   * - 2. Input-pair current: the tail from 0.5 mA to 0.75 mA, the folding
       sinks widened to keep about 0.12 mA in each cascode branch.
     - Walk 9.34 ns, active power 2.89 mW (walk deck, idle supply). The PA
       rise fell to 25 ns and FAST rose from 42 to 47 mV/pe.
     - Kept, at 0.72 mA (see the failure below): walk 9.52 ns at tt and
       8.71 to 10.90 ns over the corners on the schematic (walk bench at
       c139eff), and 10.30 ns at tt and 8.98 to 11.87 ns with the extracted
       core (signoff run of ee931a3).
   * - 3. A shorter input pair (L 0.35 um, the specification's least) with
       the tail at 0.82 mA and 86 uA a cascode branch, the supply current of
       attempt 2.
     - Walk 9.00 ns.
     - Not kept: 0.3 ns for a pair with 30 % less gate area (more 1/f
       noise and offset at IN) and leaner cascode branches. Walk still sits
       above 6 ns, and what is left is set by the fast shaper and the
       discriminator.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Low-gain INL of 6.2 % at ss_cold and trim code 255 once the Cf_LG
       switch sat on PA (signoff run of the frozen schematic). Small charges
       saw about 1 mV/pe, twice the low gain.
     - The standard-Vt transmission gate had a dead zone near 0.9 V at
       1.62 V and -20 C (8 kohm), right where PA rests at that code, so
       Cf_LG was disconnected for small signals.
     - Low-Vt halves (nfet_01v8_lvt 60 um, pfet_01v8_lvt 120 um at L
       0.35 um), at most 165 ohm from 0.3 to 1.3 V at ss_cold (operating
       points, 0.9 V worst). INL 0.076 % at ss_cold.
   * - Active power 3.0000 mW at tt (channel bench), on the limit.
     - Drawn as 25 um fingers, the sinks carried about 5 % and the tail
       about 2 % more than their ratios to the 5 um and 8 um reference
       fingers, 0.76 mA of tail and 0.14 mA a branch.
     - Tail 2 x 1128 um and sinks 6 x 875.2 um, in fingers of 23.5 and
       21.88 um: 0.72 mA of tail and 0.1 mA a branch, 2.77 mW.

Fast shaper and discriminator speed
-----------------------------------

With the core frozen, walk read 10.30 ns at tt (8.98 to 11.87 ns over the
corners, extracted core, signoff run of ee931a3). A probe deck, the walk
deck with PA, FAST, VT and the discriminator's internal nodes saved, was run
at tt on the same netlists. FAST crossed VT 15.8 ns after the 1 pe charge
and 7.1 ns after the 10 pe charge, so the shaper's rise made 8.7 ns of the
walk. The discriminator took 6.4 and 4.5 ns from that crossing to TRIG,
which left 1.9 ns to its overdrive delay. An AC run of the fast shaper alone
(ideal 5 uA bias, CF removed, the discriminator as its load) put the
amplifier's closed-loop bandwidth at 47 MHz at its gain of 6.2, and at
84 MHz with the discriminator removed, so FAST rose as slowly as the 15 ns
CR-RC and this bandwidth together allow on a PA edge of 25 ns. Each attempt
below is aimed at the shaper's part, which stayed the larger. Figures are
from ``signoff sim`` of each bench with the extracted core, on the commit
named. The stability, noise and channel benches were run on attempt 3 alone,
which holds the other two.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - Result
     - Kept or not
   * - 1. Shorter fast-shaper peaking: the differentiator from 15 to
       10 ns (RIN 33 kohm) and the integrator from 15 to 4 ns (CF 20 fF),
       so that the amplifier's own roll-off does most of the integrating.
       FAST keeps its gain (47 mV/pe in the probe), and fine code 8 still
       sits near 0.43 pe.
     - Walk 9.06 ns at tt, 9.77 ns at ss_cold and 8.00 ns at ff_hot
       (cfabc7e). Fast-shaper margin 88.8 degrees at tt. Trimmed error
       0.0171, 0.0112 and 0.0503 pe, largest step 0.0497, 0.0504 and
       0.0528 pe, range beyond 0.5 pe 0.2954, 0.3071 and 0.3335 pe (tt,
       ss_cold, ff_hot), no step backwards. Over the eight samples at tt the
       error was at most 0.0386 pe and the range at least 0.2046 pe.
     - Kept.
   * - 2. Discriminator input pair at half the area (W 96 um, L 1 um). Its
       gate and the Miller capacitance of its preamplifier were half the
       load on FAST. In the probe the shaper's part fell from 7.5 to
       7.0 ns. Two other discriminator changes were tried in the probe and
       dropped: wells on TAIL slowed the discriminator (5.9 to 6.5 ns at
       1 pe), and a preamplifier at twice the current with half the load
       cut both delays by about 1 ns but not their difference.
     - Walk 8.04 ns at tt, 9.17 ns at ss_cold and 7.34 ns at ff_hot
       (fa9d894). Trimmed error 0.0171, 0.0112 and 0.0503 pe, largest step
       0.0499, 0.0505 and 0.0529 pe, range beyond 0.5 pe 0.2925, 0.3071
       and 0.3306 pe (tt, ss_cold, ff_hot), no step backwards. Over the
       eight samples at tt the error was at most 0.0327 pe and the range at
       least 0.1929 pe, with 1.1 mV of offset a device in place of 0.8 mV.
     - Kept.
   * - 3. Shorter differentiator with its gain won back: CIN 0.45 pF and
       RIN 16.6 kohm for 7.5 ns, RG 30 kohm for a mid-band gain of 7.7, and
       the amplifier tail from 250 to 325 uA (gm 1.55 mS) to hold its
       bandwidth at that gain. FAST gives 44.6 mV/pe in the probe, so fine
       code 8 sits near 0.44 pe.
     - Walk 7.95 ns at tt, 8.93 ns at ss_cold and 7.38 ns at ff_hot
       (d6810b8). The walk deck's largest step of 0.5 ns leaves TRIG's edge
       between two points, so its figures move by up to about 0.3 ns. The
       probe deck with a 0.1 ns step read 8.31 ns for attempt 2 and 7.93 ns
       for this one at tt. Trimmed error 0.0200, 0.0327 and 0.0356 pe,
       largest step 0.0523, 0.0528 and 0.0563 pe, range beyond 0.5 pe
       0.3306, 0.3452 and 0.3716 pe (tt, ss_cold, ff_hot), no step
       backwards. Over the eight samples at tt the error was at most
       0.0386 pe and the range at least 0.2251 pe. At tt: fast-shaper
       margin 98.6 degrees, fine-DAC margin 86.67 degrees, slow-path noise
       0.0257 pe, no functional error and 2.907 mW of active power (channel
       bench). Also met on d6810b8: fast-shaper margin 98.6 to 101.4
       degrees, high-gain conversion 8.72 to 10.78 mV/pe, slow-path noise
       at most 0.0264 pe, no functional error in the channel bench and bias
       start-up at most 2.43 us over the corners, and at tt an input shift of
       11.27 mV across pulsing, 0.0078 % of gain error after enable and a
       low-gain INL of 0.23 %. The core bench, whose PA now carries the new
       fast-shaper input, gives the preamplifier 88.52 degrees at worst
       (ff_hot).
     - Kept. Walk still sits above 6 ns. A numerical CR-RC of 7.5 and
       3.4 ns on the probed PA with an ideal comparator gives 5.3 ns, and
       one of 1 and 1 ns still 2.8 ns at a sixth of the gain, so the PA
       edge, which is frozen, sets most of what is left.

Trim chain and bias
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The trim buffer followed 5 to 9 mV low at inputs of 0.12 to 0.15 V.
     - The input pair's drains ran out of headroom over a regular NMOS
       mirror.
     - LVT NMOS mirror and output device, pair body on VDD. The error is
       under 0.5 mV from 0.12 to 0.74 V.
   * - Operating points of the trim sweep fell back to gmin stepping, 6 min
       a run.
     - A series nfet switch in front of the buffer's high-impedance input.
     - ``.option noopiter gminfactor=100`` in the trim bench, 3.6 min a run.
   * - Start-up settling read 58 us.
     - Trapezoidal ringing of the sensed bias current.
     - The start-up bench integrates with Gear.

Shapers, fine DAC and discriminator
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Slow-shaper follower offset of 22 mV.
     - The nfet_01v8 mirror diode sat at 0.86 V against an output at 0.5 V.
     - A wider LVT mirror, which leaves about 2 mV.
   * - The fine-DAC loop could not reach VTH.
     - A pfet_01v8 needs 1.1 to 1.3 V of gate drive at 1 uA.
     - Every analog PMOS of these cells is pfet_01v8_lvt.
   * - Fast-amplifier open-loop gain of about 10.
     - L of 0.35 um.
     - L of 1 um.
   * - Fine code 0 below the FAST baseline at tt.
     - Amplifier offset of +4.5 mV.
     - Mirror device 5 % wider.
   * - The pole-zero node was slowed in high gain.
     - The 0.25 pF substrate capacitance of the low-gain resistor.
     - A second switch opens its far end in high gain.
   * - Slow-shaper noise of 0.027 pe.
     - kT/C at a 0.1 pF Sallen-Key node and bias-mirror noise.
     - A filtered tail gate, a larger CB and a lower-gm mirror: 0.021 pe.
   * - With mismatch the trimmed threshold missed by up to 0.32 pe, and in
       two of eight samples at tt no fine code reached 0.5 pe (threshold
       bench, schematic).
     - The fast path had about 10 mV rms of offset (fast-amplifier pair of
       40 um2, discriminator pair of 3.5 um2) against a fast gain of
       32 mV/pe and a fine range of 0.55 pe.
     - A fast-amplifier pair of 160 um2 with its wells on the tail, a mid-band
       gain of 6.2 (41 mV/pe), and a discriminator with a 192 um2 pair in a
       resistor-loaded preamplifier of gain 6 ahead of the comparator. The
       fine load is 2.2k for 0.055 pe a step. In the next threshold run
       (schematic, 8 samples at tt) the trimmed error was 0.008 to
       0.047 pe and every sample reached 0.5 pe.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The SiPM model released 33 to 78 mV of PA a photoelectron for the
       same charge, depending on the pulse.
     - The avalanche current was a rectified ``ddt()`` of the FIRE input, and
       trapezoidal ringing of the derivative was rectified into charge.
     - FIRE is a rising staircase that drives a linear capacitor whose
       current is copied into the fired cell. The charge is now exact at any
       time step (38.9 mV for 1, 3 and 10 pe into an ideal 1 pF integrator).
   * - At ss_cold the search ended at FINE 0 in the threshold bench, though
       code 0 fired at 0.12 pe.
     - No CAL charge reached the SiPM. Inside the CAL counter the digital
       node ``cal`` was the port ``CAL`` itself, because ngspice node names
       ignore case, so the counter only toggled for CAL swings above about
       1.65 V and worked at tt (1.8 V) alone.
     - The counter's internal node is ``strobe``.
   * - The channel bench took 18 minutes at tt.
     - 34 us with a 2 ns maximum step and the clock running throughout.
     - A 10 ns maximum step and a clock of 600 cycles around the search.
   * - The high-gain range read 2.3 pe at ff_hot and trim code 0, against
       24 pe at tt (``make datasheet`` on b5f26c0).
     - The range was taken against the gain of 1 pe alone. At ff_hot the
       slow peaks follow a line with an offset of about -1 mV, so the gain
       a photoelectron rose by 5 % from 1 to 10 pe while the INL stayed
       small.
     - The range is the largest charge up to which the INL of the peaks
       stays within 1 %, as the specification measures low-gain linearity.
       It reads 26 to 39 pe at trim code 0 (commit 7785dd8).

Drawn core
----------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Magic counted 772 DRC errors in the OTA once its sink fingers were
       narrowed to 21.875 um for the frozen current.
     - Half that width is off the 5 nm grid, so rows that share a guard
       ring no longer met on it, and every via on a stripe moved off its
       enclosure.
     - Fingers of 21.88 um (875.2 um a sink), which keep every shared
       ring line on the grid.
   * - Two N-well spacing errors beside the tail rows.
     - The tail's 23.5 um fingers leave its rings short of the ring lines
       that the 25 um pair rows share, and the wells no longer met.
     - One well drawn across both tail rows.
   * - R_LS and Rf drawn as twelve interleaved segments each failed LVS.
     - Every res_high_po segment carries its two heads, so the segments
       that give 100 kohm sum to 199 um against the schematic's 211.2 um,
       and signoff compares the series length within 1 %.
     - Two segments each (210.08 um, 0.5 % short), interleaved ABBA. The
       extracted resistance is within 0.002 % of the schematic's.
   * - The Cf_LG array's extracted wiring added 49 fF from IN to PA (5 % on
       Cf_HG) and 0.95 pF from IN to clg.
     - Each unit's top-plate contact covered the whole plate, and Magic
       counted the metal4 over the bottom plate as wiring on top of the MIM
       device.
     - A top-plate contact of 2 % of the plate width, a 0.45 um metal4
       strip down the middle of each unit.
   * - The resistor came out as res_generic_po in LVS.
     - Magic leaves the RPM implant out of the GDS when a resistor instance
       is rotated, and also after a DRC check in the drc(full) style.
     - Resistors stay upright, and the scripts check DRC in the default
       style. signoff runs the full rules on the GDS.
   * - With the extracted core every channel bench ran two to five times
       slower, and the threshold bench did not finish in its 20 minutes
       (signoff run of 89064ba, 59 minutes in all).
     - Magic extracts every finger as its own transistor: 790 devices for
       the OTA, against 40 in its schematic.
     - The cells are extracted by layout/extract.tcl with parallel fingers
       merged into one device with a multiplier (m, and the kit's mult for
       its mismatch). It keeps all 6.44 pF of the OTA's wiring capacitance
       that Magic finds, and signoff's pex check holds it to the schematic
       and to at least half of that capacitance.
       One threshold trial at tt went from 9.2 s to 2.0 s.

Checks after the first landing
------------------------------

Figures are from schematic runs with the extracted core at the corner
named, on probe decks outside the project unless a bench is named.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - At trim code 255 and tt the search kept FINE 9, whose bisected
       threshold is 0.520 pe, although it keeps the highest code below
       0.5 pe (FINE 8, 0.465 pe).
     - The bench's CAL staircase was a ripple counter whose bits reached
       FIRE one after another, so at each carry FIRE fell to 0 for about a
       nanosecond before it rose to its new level. The SiPM model then
       released a charge doublet (minus 1.5 pe and plus 2 pe on the fourth
       strobe), and FAST peaked at 23.41 mV against 22.35 mV for a clean
       0.5 pe. The fourth trial, FINE 9 with VT 21.88 mV above FAST's
       baseline, fired.
     - The staircase is a thermometer code in a shift register, so each
       strobe switches one stage alone. Rerun of the same search deck at
       trim 255 and tt: every trial peaks at 22.35 mV and the search keeps
       FINE 8. The circuit and the logic were right.
   * - The settled active power read 2.963 mW at tt in the power-up bench,
       28 uA above the operating point and the channel bench (2.907 mW).
     - FINE2 to FINE0 were left open in the power-up deck. The three
       inverters of the fine DAC's select lines floated near mid-rail, and
       their shoot-through current grew as the inputs drifted over the
       300 us run.
     - The deck drives FINE 8. Rerun at tt (``signoff sim
       datasheet/datasheet.toml power_up``): 2.907 mW settled, and
       standby 300.8 uW in place of 368.1 uW. Supply currents by block
       from an operating point and from a 40 us ramped transient agree
       within 0.3 uA.
   * - The trim span fell to 0.4586 V at ff, 1.62 V and 70 C, 2 % above
       the specification's 0.45 V.
     - Not the switch tree: at that corner the tap equals its string node
       within 0.1 uV, and the tree leaks 0.48 nA against the string's
       1.48 uA. The end resistors were 0.35 um wide and the units 1.41 um,
       so the ff corner's narrower poly (sw_polycd) raised the end
       resistors by about 3 % and the units by under 1 %, and the tap
       fraction fell from 0.2889 to 0.2835.
     - End resistors at the units' width, which holds the fraction at
       0.2945 to 0.2949 at tt, ss_cold, ff_hot and ff at 1.62 V and 70 C,
       and a span fraction raised from 0.2889 to 0.2945, for taps at
       0.075 and 0.370 VDD. The REF span at ff, 1.62 V and 70 C is
       0.4764 V (5.9 % margin); the trim bench reads 0.5298, 0.4775 and
       0.5828 V at tt, ss_cold and ff_hot.
   * - Active power 2.907 mW at tt, 3 % under the specification's 3 mW,
       with no room for the peak-timed trigger's comparator.
     - The preamplifier takes 966 uA and the fast shaper 343 uA of
       1615 uA (power bench at tt). The fast shaper's falling slope sets
       the peak-timed walk, so it keeps its current.
     - Attempt 1, kept: the preamplifier reference from 10 to 8.5 uA
       (bias_gen MPAS 18 to 15 units), 2.644 mW at tt; walk 8.72 ns at tt
       and 9.45 ns at ss_cold, high-gain gain 9.88 and 8.67 mV/pe, noise
       0.0260 and 0.0251 pe, FAST 39.18 mV/pe at ss_cold with a trimmed
       error of 0.0503 pe and a largest step of 0.0565 pe. Attempt 2, not
       kept: the reference at 9 uA and the discriminator's comparator and
       second stage at half their current, 2.688 mW at tt with walk
       8.58 ns at tt but 9.95 ns at ss_cold (``signoff sim`` of gain,
       walk, noise, power and threshold on 660fa86 with each change).
       Attempt 3, kept: with the reworked slow shaper, attempt 1 read
       0.02002 pe of default-mode noise at ff_hot against the project's
       0.02, so the reference went back to 9 uA (MPAS 16 units), which
       alone gave 0.01984 pe and 2.728 mW. The discriminator's comparator
       and second stage at half their current (MT3 W 6 um, MP6 W 5 um)
       bring power to 2.684 mW at the same noise (``signoff sim`` of noise
       and power at tt and ff_hot on copies of bbb5c8d). The leading-edge
       walk, now a reported row, reads 8.88 ns at tt (8.00 to 10.00 ns) on the
       sign-off run of ba1ef4c.
   * - CI on 22143db ended SIGNOFF FAIL: model_agreement gave no value,
       and the planted fault on it could catch nothing.
     - The peak-timed trigger added an output, IB_ZC, to bias_gen. The
       channel, stability and start-up decks took it, but the model and
       trim benches, which build their own chains, still named seven
       ports, and ngspice stopped on the incomplete instance.
     - Both benches tie IB_ZC to ground with the other unused outputs; a
       search for every instance of each changed cell follows each merge.
       model_agreement 0.441 % at tt (``signoff sim`` of model on
       bbb5c8d).

Calibration injector
--------------------

The first figures came from a SPICE prototype of cal_inject on the channel
of da6e176, every cell from its schematic, driven with the stimulus of the
cal bench (one SiPM photoelectron, CAL_EN up at 1.2 us and down at 3.2 us, a
44.06 mV fall of CAL_IN in between). The figures of the fix are from
``signoff sim`` of the cal bench with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With a 2 um low-Vt series switch and no dummy, disabling the
       injector moved SLOW by +0.103 pe at ff_hot and trim code 0, against
       the limit of 0.1 pe. Enabling moved it by -0.068 to -0.100 pe at
       the three corners.
     - Closing the switch puts its whole channel and overlap charge on IN,
       3 to 4 fC (PA stepped by 2.4 to 3.9 mV). Opening it, CI holds only a few fF behind the 7 kohm
       resistor, so the charge that leaves on CI's side flows back to IN
       while the channel still conducts. At ff_hot almost all of it reached
       IN, at tt about half.
     - A low-Vt dummy on IN, switched in antiphase just after the series
       switch. At the full 2 um it left -0.047 pe on disabling at tt, so
       it is 1.5 um, which splits the rest between the two edges. The steps
       are at most 0.031 pe at the three corners and both trim codes.

Peak-timed trigger
------------------

The zero-cross cell was designed on a cell bench outside the project:
zero_cross and bias_gen, driven by FAST recorded from the channel's walk
deck at 1 and 10 pe, with LE from a source at the channel's LE times. The
channel figures below come from a probe of the walk deck in both modes
(0.1 ns steps) or from ``signoff sim`` of the benches, with the extracted
core and the other cells from their schematics. Every cell-bench figure is
from the schematic before the cell's first commit (00bdf8d).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Comparator delay 0.9 ns shorter at 10 pe than at 1 pe at tt and
       1.8 ns at ss_cold, with three resistor-loaded stages of gain 2.2
       (cell bench).
     - The stages' gain was too low for their bandwidth. The mirror stage
       that makes the decision saw about 15 mV/ns at 1 pe, needed some
       100 mV at its input to switch, and slewed its output by 0.5 V at
       5 uA.
     - Four stages of gain 4 to 5 (147 kohm loads at 3 uA a side), a
       small LVT mirror (W 0.5 um, L 0.25 um) whose output trips at
       balance, and 6 uA in the decision pair: 0.28, 0.86 and 0.38 ns of
       walk at tt, ss_cold and ff_hot on the cell bench.
   * - At ff_hot the offset loop held AZI 20 mV below VTH and the 1 pe
       crossing was missed (cell bench).
     - The loop's LVT pair left its tail at 0.49 V, below the output it
       must pull up.
     - A standard-Vt pair keeps the tail at 1.05 V. Without mismatch AZI
       rests within 0.1 mV of VTH at every corner.
   * - TRIG fired as soon as LE armed the latch, 19 ns after the charge at
       ff_hot and 32 ns at tt (cell bench, three stages).
     - The decision stage's standard-Vt mirror (W 0.5 um, L 0.5 um, 5 uA a
       side) stood above the drains that its pair could reach, so od stayed
       near 0.74 V and the comparator rested in its crossed state.
     - An LVT mirror.
   * - TRIG pulses of 60 ns at 10 pe at tt, and runts of 15 ns at 1 pe at
       ff_hot, where x_n fell only to 0.58 V (walk probe, both from the
       LE-edge arm).
     - The arm came from a window of three inverter delays after LE's
       edge: one inverter too many kept it open while LE was high, and at
       ff_hot the corrected window (0.2 ns) left the arm half taken.
     - LE arms while it is high, unless this LE pulse has already
       triggered (a consumed node, cleared while LE is low). TRIG lasts 25
       to 61 ns over the corners on the cell bench, 38 ns at tt.
   * - At ss_cold, with the bias from bias_gen (1.9 uA), TRIG fired as LE
       armed on the 10 pe pulse, about 35 ns early (cell bench).
     - LE comes 11 ns after a 10 pe charge, before the comparator has left
       its balanced rest state.
     - The arm reaches the set gate through a blanking delay of 7 to
       15 ns over the corners (cell bench). The comparator leaves its rest
       state 7 to 10 ns after the charge.
   * - Bias start-up read 3.10 us at tt, against 0.80 us for every other
       output (startup bench, schematic, adb5df3).
     - The blanking delay was first a 2.5 uA sink on the NMOS bias line.
       LE pulses during start-up switched it and kicked IB_ZC by up to 5 %.
     - The blanking is an RC (RK and CK) with a PMOS reset, and the
       timeout source is a third of its area: 0.69 us at tt (b008c95).
   * - The leading-edge walk rose from 7.80 to 8.21 ns at tt with a CR of
       0.25 pF on FAST (walk probe).
     - The CR loads FAST, whose bandwidth sets the leading edge.
     - A CR of 0.14 pF with 70 kohm: 8.16 ns in the probe, and 8.03 ns at
       tt in the walk bench (b008c95), against 7.95 ns before the mode.

Selectable slow peaking
-----------------------

Figures are from the channel benches with the slow shaper from its
schematic and the drawn core from its extraction, on the commit named, or
from a bench of the slow shaper alone driven by the channel's PA waveform
where that is said.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - With the pole-zero pole held for the 150 and 200 ns settings, the
       200 ns setting gave 6 mV/pe (shaper alone at tt, PA from the gain
       bench).
     - A long low pass sees the pole-zero network's output as an impulse,
       whose area follows the network's DC gain, and that gain is held for
       SLOW's baseline.
     - The default keeps a DC gain of 0.35 and divides its signal by RG;
       150 and 200 ns get 0.23 through R1C, the gain before the modes, and
       the 200 ns low pass runs near Q = 0.9. 9.3 to 9.5 mV/pe at tt
       (peak bench, commit 339cec4).
   * - An earlier sizing of the buffered shaper (CB 1 pF, a 3 pF follower
       load) read about 0.020 pe at ff_hot and trim code 255 (the noise
       bench's deck, run outside signoff).
     - Centred at 100 ns at tt, the default peaks at 81 ns at ff_hot, where
       the preamplifier's series noise is 9 % higher, and the shaper still
       added 0.0093 pe.
     - A DC gain of 0.35 at the pole-zero node, which lowers R1's current
       noise, a 5 pF load on the follower, CB of 1.5 pF and the follower's
       pair at W 120 um. 0.0195 pe at ff_hot (noise bench, commit 339cec4).
   * - The follower's NMOS loads at W/L 0.4 left SLOW at 0.31 V at ff_hot
       (shaper alone).
     - The loads' gate voltage rose to 0.87 V and pushed the input pair
       into triode.
     - Loads at W/L 4 (W 12 um, L 3 um), the noise share of the loads
       accepted.
   * - The buffer driving RA as a single stage followed X with a gain of
       0.93 (shaper alone at tt).
     - RA loads the single stage's output, so its loop gain was about 13.
     - A second, common-source stage with Miller compensation.
   * - Model agreement 6.87 % at tt (model bench, with the three-pole fit
       of commit da6e176).
     - The three-pole fit placed the zero at 18 ns: the buffered shaper
       has a fourth pole, the follower's output pole, inside the fitted
       band.
     - The fit takes four poles and the Verilog-A model gains an output
       pole. 0.48 to 1.93 % at the three corners (commit 339cec4).

Peaking time at ss_cold and ff_hot
----------------------------------

Every time constant of the slow shaper is a res_high_po resistor against a
MIM capacitor. At ss_cold the sheet resistance is 13.8 % high and the MIM
density 11.5 % high; at ff_hot both are low. The narrow resistors' width
moves the other way at these corners (the poly is 11 nm wider at ss), and
temperature moves them by about 2.5 %, so a narrow resistor reads about
7 % high at ss_cold and 10 % low at ff_hot. The capacitor alone moves by
more than the 10 % allowed. Three attempts were recorded, each with the
ratio of the peaking time to its tt value.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Attempt
     - tt (ns), PEAK 00 / 01 / 10 / 11
     - ss_cold
     - ff_hot
   * - 1. Narrow resistors everywhere, every setting centred at tt (peak
       bench, commit 339cec4)
     - 49.0 / 98.9 / 148.6 / 198.5
     - 59.3 / 121.2 / 182.0 / 242.2 (+21 to 23 %)
     - 41.1 / 80.8 / 120.8 / 160.8 (-16 to -19 %)
   * - 2. Sallen-Key resistors RA, RB and RG 2.85 um wide, to remove their
       width variation (peak bench on a copy of commit 339cec4)
     - 51.4 / 101.3 / 153.0 / 202.6
     - 61.4 / 123.1 / 187.0 / 248.2 (+20 to 23 %)
     - 41.8 / 80.9 / 121.0 / 159.9 (-19 to -21 %)
   * - 3. R1, which sets the default's 87 ns pole, made of two long LVT
       NMOS in triode at full gate drive, whose resistance moves little
       with these corners (shaper alone, default setting, PA from the gain
       bench at each corner)
     - 130.8 (not centred)
     - 159.9 (+22 %)
     - 108.3 (-17 %)

None of the three brings a setting within 10 % at ss_cold or ff_hot. The
best figures are those of attempt 1, which is the design. The rows
``peaking_50`` to ``peaking_200`` stand in the pending list with these
figures.

High-gain range after the slow-shaper rework
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The high-gain range (slow peaks within 1 % of their line) fell
       from 15.1 to 21.5 pe at trim code 255 (``make datasheet`` on
       b5f26c0) to 6.8 pe at tt, 8.4 pe at ss_cold and 12.0 pe at ff_hot
       (``make datasheet`` on 2b78f4b, the circuits of ba1ef4c); at trim
       code 0 it holds 20.4 to 21.3 pe. At trim code 255 and tt, 10 pe
       peaks 9 % high and 20 pe 20 % low.
     - The pole-zero node X rests at 0.35 PA plus 0.65 VTH, 0.64 V at
       trim code 255, and follows PA's edge. At 25 pe it reaches 1.0 V:
       the input buffer's first stage slews (its output falls to 0.06 V,
       20 uA into the 0.8 pF Miller capacitor), which overshoots at
       10 pe, and near 1 V its PMOS pair runs out of common-mode range,
       which compresses above 15 pe (node probe of the hg_range deck at
       tt, outside the project).
     - Not mended in this issue. Attempt 1: the Miller capacitor at
       0.4 pF makes 10 pe linear (9.75 against 9.71 mV/pe at 1 pe) but
       leaves 15 pe 6 % and 20 pe 23 % low (same probe). The remedy is a
       buffer whose input range reaches above 1.2 V, or a lower rest
       level at X, with its slew rate set for 40 pe; it is listed in
       the datasheet's known limits and stands open for the slow
       shaper's layout.

Low-gain linearity at 50 ns peaking
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Low-gain INL from 1 to 200 pe at PEAK 00 is 2.746 % at tt, 2.437 %
       at ss_cold and 2.982 % at ff_hot, against the specification's
       1.5 % (``make inl-peak`` on 96b4906). The other settings read
       0.04 to 0.30 %.
     - Not traced. The 50 ns setting's 17 ns pole-zero pole gives the
       pole-zero node its fastest edge, and the input buffer slews on
       large edges there (high-gain range, above).
     - None in this landing. The make target keeps the miss; the
       datasheet tells users to take low-gain data at 100 ns or longer.

CI time
-------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - ``bash .ci/run`` on a clean clone of 294fc45 took 62 minutes
       against an aim of 45 (green, SIGNOFF PASS for the core and OPEN
       for the channel on the peaking rows). Other runs shared the
       machine for about half of it, so the figure is high; the sign-off
       runs of both configurations on ba1ef4c, one after the other with
       the machine to themselves, took 55.5 minutes.
     - Every threshold trial parsed the whole deck again (a parameter and
       ``reset``), 15.4 minutes a run at tt, eleven runs. The stability
       bench, 88 ac sweeps each with its own operating point, is
       dispatched after about 30 minutes of other benches and ran 14 to
       17 minutes, the last to end.
     - Threshold trials alter the charge, code and search sources in
       place (8.7 minutes at tt on 89320d4), and start the charge at
       40 ns and end at 190 ns (6.2 minutes on 8a854bf), each with the
       same figures (``signoff sim`` of threshold at tt and of
       threshold_tmode at ss_cold). The slow shaper's loops in the 50, 150
       and 200 ns settings moved to a bench of their own, stability_peak,
       with their own rows, so that they run beside the stability bench:
       the same margins at tt, ss_cold and ff_hot as the sign-off run of
       ba1ef4c, in 13 to 14 minutes for both on a shared machine
       (``signoff sim`` of both benches on 8a854bf). The CI time after these changes was not measured before
       landing.

Default-mode noise at a crossing
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The project's row for the default setting's slow-path noise, at
       most 0.02 pe, reads 0.0203 pe at ff, 1.62 V and 70 C (``make
       crossings`` on 96b4906); 0.0198 pe at ff_hot.
     - The preamplifier's folding sinks set 44 % of the noise power
       (datasheet, noise by contributor), and the default setting peaks
       early at fast corners, where series noise counts most.
     - None in this landing: more preamplifier current would spend the
       power aim, and the row holds at the three locked corners. Listed
       in the crossings record.


Threshold search with noise
---------------------------

Figures are estimates from the search_noise bench of ``signoff/search.toml``
at trim code 128, with the extracted core: the shipped search logic runs
1000 times in Icarus against thresholds bisected and placed on the channel,
with the ``.noise`` rms at the discriminator's input added to each trial.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - The search ended up to 0.164 pe from 0.5 pe at tt, 0.169 pe at
       ss_cold and 0.147 pe at ff_hot, and 0.136 to 0.196 pe over eight
       mismatch samples at tt; 2.6 to 7.8 % of searches at the corners ended
       beyond 0.1 pe (``signoff sim`` of search_noise on efd40bc).
     - One 0.5 pe trial decided each bit, while the noise at the
       discriminator's input (0.042 to 0.050 pe rms) is about one fine step
       (0.052 to 0.061 pe). The search kept the highest code that fired, up
       to a step below 0.5 pe even with no noise, so one missed trial at
       that code dropped the result a step further. The threshold bench runs
       noiseless transients and could not show it.
     - Each bit is decided by counting trials, kept once 5 fire and cleared
       once 12 do not, 575 ns apart. A code that fires in 5 of 16 lies below
       0.5 pe plus about half the noise, so the found code lies on either
       side of 0.5 pe. The same bench reads 0.060 pe at tt, 0.062 pe at
       ss_cold and 0.030 pe at ff_hot, and 0.029 to 0.064 pe over the eight
       samples, with no search beyond 0.1 pe (``signoff run
       signoff/search.toml`` on b7bb84b). A search now takes 12.7 to 38 us
       in place of about 4.6 us.
