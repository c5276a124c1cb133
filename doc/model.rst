Slow-path model
===============

The slow path, from the charge that the SiPM releases to the SLOW output, is
modelled in Verilog-A by ``model/slow_path.va``. ``make model`` compiles it
with OpenVAF into ``build/model/slow_path.osdi``, which ngspice loads with
``pre_osdi``. The model is continuous-time and linear apart from one
second-order term at the preamplifier output. It takes its parameters from
block simulations at the corner where it is used, and the bench ``model``
compares it with the transistor slow path at that corner.

Ports and gain setting
----------------------

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Port
     - Direction
     - Function
   * - ``fire``
     - input
     - the released charge, ``charge_per_volt`` (44.06 fC) for each volt, as
       the FIRE staircase of the SiPM bench model
   * - ``pa``
     - output
     - preamplifier signal above its rest level
   * - ``slow``
     - output
     - slow-shaper output, ``baseline`` plus the shaped signal

The gain setting is the instance parameter ``high_gain`` (1 high gain, 0 low
gain). To use the model in a deck, include a fitted card and load the
compiled model before the circuit is read::

    .include slow_path_model.spice
    nslow fire pa slow slow_path_fit high_gain=0
    .control
    pre_osdi build/model/slow_path.osdi
    .endc

Equations
---------

The charge q = ``charge_per_volt`` x V(fire) flows into the feedback
capacitor and leaves through the feedback resistor of the selected gain:

.. math::

   C_f \frac{dv_{pre}}{dt} + \frac{v_{pre}}{R_f} = \frac{dq}{dt}

The rise is two real poles, which stand for the SiPM's own quench and the
preamplifier's closed-loop rise, and the output has a compression term c:

.. math::

   \tau_{r1} \frac{dv_1}{dt} + v_1 = v_{pre}, \quad
   \tau_{r2} \frac{dv_2}{dt} + v_2 = v_1, \quad
   v_{pa} = v_2 (1 + c\, v_2)

The pole-zero network has its zero at the preamplifier decay and unity gain
at high frequency:

.. math::

   \tau_p \frac{dx}{dt} + x = \frac{\tau_p}{\tau_z}
   \left(v_{pa} + \tau_z \frac{dv_{pa}}{dt}\right)

The low-pass section is a second-order stage with gain G, time constant
tau and quality factor Q, which gives two real poles for Q of at most 0.5:

.. math::

   \tau^2 \frac{d^2 y}{dt^2} + \frac{\tau}{Q} \frac{dy}{dt} + y = G x,
   \quad v_{slow} = v_{base} + y

The differentiator, pole-zero network and low-pass stage together are the
CR-RC2 shaper of the circuit. In the circuit the pole-zero node is loaded by
the low-pass section's input resistor, so the fitted pole-zero pole is
slower than its design value, and G is the gain of the whole shaper in this
form, not that of the follower.

Parameters and fit
------------------

The bench ``model`` (``benches/model.tcl``) runs two block simulations at
its corner and fits every parameter with ``tcl/fit.tcl``:

- The preamplifier on the SiPM bench model at trim code 128: bias_gen, the
  trim buffer and filter (driven by the trim-string stand-in of the
  threshold bench), preamp_ota and preamp_feedback, with PA loaded by the
  slow and fast shapers. Charges of 10 pe at high gain, and of 10 and
  200 pe at low gain, are released at 200 ns.
- The slow shaper alone with bias_gen, its input driven at PA's rest level
  from the first run, its output loaded with 2 pF. An AC sweep from 10 kHz
  to 100 MHz is taken at each gain.

From each preamplifier step the fit takes the decay time constant from the
tail's log slope, starting three peak times after the charge. Adding back
what the decay took gives the undecayed step, whose plateau is the step a
photoelectron and whose first two moments give the two rise poles.
C_f is the charge a photoelectron over that step, so it includes the charge
that the input impedance loses, and R_f is the decay over C_f. The low-gain
steps at 10 and 200 pe give the linear step and the compression c. The rise
poles are taken at high gain.

The shaper's transfer is fitted between 30 kHz and 20 MHz by linear least
squares on the numerator and denominator coefficients, reweighted by the
previous denominator for six rounds. The band stops below a notch near
30 MHz that the circuit has and the model leaves out. Where the three fitted
poles are all real, the slowest is taken as the pole-zero pole, which leaves
the transfer unchanged. The low-pass section is fitted at high gain, and the
low-gain sweep gives the low-gain zero and pole.

The fit fails, and the bench exits non-zero, on a missing or garbled
record, a step that does not rise, a tail that is not one exponential
(its undecayed plateau moves by more than 2 %), or an unstable or inverted
transfer. Its tcltest cases are in ``tests/fit.test``.

Fitted at tt, from the run below (``slow_path_model.spice`` in the run's
folder):

.. list-table::
   :header-rows: 1
   :widths: 22 14 50

   * - Parameter
     - tt
     - Meaning
   * - ``cf_high``, ``rf_high``
     - 0.998 pF, 201.4 kohm
     - high-gain feedback (decay 202 ns)
   * - ``cf_low``, ``rf_low``
     - 21.17 pF, 104.7 kohm
     - low-gain feedback (decay 2.22 us)
   * - ``compression_low``
     - -0.0030 /V
     - low-gain output compression
   * - ``tau_rise1``, ``tau_rise2``
     - 14.3 ns, 10.7 ns
     - rise poles
   * - ``tau_zero_high``, ``tau_pole_high``
     - 189.7 ns, 86.7 ns
     - pole-zero network at high gain
   * - ``tau_zero_low``, ``tau_pole_low``
     - 2.130 us, 119.7 ns
     - pole-zero network at low gain
   * - ``shaper_gain``, ``tau_shape``, ``q_shape``
     - 0.4647, 32.5 ns, 0.568
     - low-pass section
   * - ``baseline``
     - 0.5347 V
     - SLOW at rest, high gain

``compression_high`` stays 0, and the high-gain step is fitted at 10 pe, the
charge that the comparison uses.

Comparison with the transistors
-------------------------------

The bench ``model`` then runs the model and the whole channel (trim string
replaced by its stand-in, trim code 128, FINE 8) on a 10 pe charge at high
gain, and prints ``peak_error_pct``, the difference of the two SLOW peaks
above their baselines in percent of the transistor peak. The specification
holds it to 3 %. The block runs and the channel use the same corner, cells
and extracted core, so every figure here is from the extracted core
(preamp_ota, preamp_feedback and trim_buffer from their layout, every other
block from its schematic) against the model fitted to it.

Run: ``make model-linearity model-train`` on commit 52f6a6a, 2026-12-21,
after the fast shaper's last changes, whose first step is ``signoff sim signoff/channel.toml model --corner
tt,ss_cold,ff_hot --out build/model-fit``. Each corner takes about 40 s on
one core.

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 16

   * - Corner
     - Model peak
     - Transistor peak
     - Difference
   * - tt
     - 100.32 mV
     - 99.18 mV
     - 1.143 %
   * - ss_cold
     - 89.02 mV
     - 87.37 mV
     - 1.896 %
   * - ff_hot
     - 105.16 mV
     - 106.89 mV
     - 1.614 %

The bench runs one trim code. The transistor gain at trim codes 0 and 255,
where PA sits nearest its floor and ceiling, is held by the gain bench and
not by the model.

Planted fault
-------------

``tests/faults/slow_vref_on_ref.patch`` wires the slow shaper's reference
pin to REF, the preamplifier's filtered trim reference, in place of VTH in
the top level. The pole-zero network's return current then flows through
the trim filter's resistor into the preamplifier's reference. The block
runs wire the shaper's reference to VTH, so the model does not follow the
slip. It is the entry ``slow_vref_on_ref`` of ``signoff/channel.toml``
(``fails = "spec:model_agreement"``).

Run: the patch applied to a copy of commit 43d8fcb, then ``signoff sim
signoff/channel.toml model --corner tt``. The transistor peak falls to
91.66 mV while the model stays at 100.09 mV, so ``peak_error_pct`` is
9.201 % and the row is missed. On the same copy ``signoff sim
signoff/channel.toml gain --corner tt`` gave 7.44 mV/pe, which misses the
gain row too. Only tt was run by hand; signoff's fault check runs the row
at every corner.

Two slips inside the slow shaper were tried first and are not used, because
the model followed them. Both were run at tt on copies of the working tree
just before commit a2aafed, whose fit differed only in how it split three
real poles and in its plateau limit (5 %), neither of which these runs
reached:

- The tail transistor MT drawn at W = 4.8 um in place of 48 um (about a
  tenth of its current): the peak fell to 82.94 mV on transistors and
  81.65 mV in the model, 1.557 %. With a tail of about 5 uA (W = 2 um, one
  finger) the shaper's transfer no longer fitted the model's form and the
  bench failed in the fit, which is no catch.
- The switch MSW drawn at L = 15 um in place of 0.15 um: 84.09 mV on
  transistors and 85.26 mV in the model, 1.400 %.

The follower keeps far more current than a 10 pe pulse needs, so no single
slip made it slew at 10 pe while its small-signal transfer stayed.

Long records
------------

These records are made by the model alone, with the parameters fitted in
the run above, and are not run in CI. To repeat them, run::

    make model-linearity model-train

Each target fits the model at tt, ss_cold and ff_hot first, and writes its
results to ``build/model-linearity`` or ``build/model-train``. You can also
run ``benches/model_records.tcl`` on any folder of fits that the bench
``model`` left.

Low-gain linearity: one charge a run from the operating point, every pe from
1 to 10 and every 5 pe from 15 to 200 pe (48 charges). The INL is the
largest distance from the best-fit line in percent of the fitted full
scale.

.. list-table::
   :header-rows: 1
   :widths: 14 20 14

   * - Corner
     - SLOW a pe
     - INL
   * - tt
     - 0.5358 mV
     - 0.0220 %
   * - ss_cold
     - 0.4769 mV
     - 0.0349 %
   * - ff_hot
     - 0.5681 mV
     - 0.0111 %

The only nonlinearity that the model has is the fitted compression of PA,
so this record shows how that compression spreads over many charges. It
does not replace the transistor INL bench, which runs trim codes 0 and 255,
where PA nears its floor and ceiling.

Pulse train: 200 pulses of 10 pe at high gain, evenly spaced. The table
gives the first and last peaks above the baseline before the train, and
SLOW just before the last pulse.

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 14 12 18

   * - Corner
     - Spacing
     - First peak
     - Last peak
     - Change
     - SLOW before the last
   * - tt
     - 2000 ns
     - 100.32 mV
     - 100.32 mV
     - 0.000 %
     - 0.001 mV
   * - tt
     - 1000 ns
     - 100.32 mV
     - 100.38 mV
     - 0.057 %
     - 0.104 mV
   * - tt
     - 500 ns
     - 100.32 mV
     - 101.50 mV
     - 1.176 %
     - 3.035 mV
   * - tt
     - 250 ns
     - 100.32 mV
     - 112.52 mV
     - 12.16 %
     - 39.80 mV
   * - ss_cold
     - 1000 ns
     - 89.02 mV
     - 89.21 mV
     - 0.213 %
     - 0.348 mV
   * - ss_cold
     - 500 ns
     - 89.02 mV
     - 91.62 mV
     - 2.921 %
     - 6.779 mV
   * - ss_cold
     - 250 ns
     - 89.02 mV
     - 108.74 mV
     - 22.15 %
     - 59.18 mV
   * - ff_hot
     - 1000 ns
     - 105.16 mV
     - 105.18 mV
     - 0.014 %
     - 0.025 mV
   * - ff_hot
     - 500 ns
     - 105.16 mV
     - 105.65 mV
     - 0.463 %
     - 1.203 mV
   * - ff_hot
     - 250 ns
     - 105.16 mV
     - 112.25 mV
     - 6.740 %
     - 22.83 mV

At 2000 ns the change is under 0.01 % at every corner. Below 1 us the
pulses pile up on the tail of the one before, and the mean charge current
lifts PA through R_f (about 0.35 V at 250 ns spacing). The model has no
headroom limit, so where that lift takes PA past its ceiling (1.50 V at tt,
SiPM readout channel architecture, section DC levels and headroom) the
transistors will differ from this record. No transistor train was run to
check it.
