Trim range at the slow crossings
================================

This file is written by ``model/trim_range.py`` (``make trim-range``) and is committed with it.

The search must end between codes 2 and 29 at every corner, crossing and mismatch seed. At the
slow, cold corner the loop needs the most control current, so the code is highest there, and a
low MIM capacitance, a slow VCO and a low Kcv push it further up. Each row below is the model
bench (``signoff sim benches/crossings/crossings.toml model``) at one crossing, with the pump
extracted and every other block its schematic, recomputed by the model with the VCO's
frequency scaled at every current and the controller's Gm scaled. Kcv is their product, so
0.8 and 0.7 give Kcv at 0.56 of its simulated value.

The trim range runs out. Without mismatch 9 of 27 cases end outside codes 2 to 29, the worst at
ss_rc_low with the VCO at 0.8 and Gm at 0.7, which would need code 40.6 for 8.00 V. With 20 mismatch
seeds at ss_rc_low a code up to 43.3 would be needed, and the trimmed error reaches 157.2 mV. Of the
changes studied in the model (last section), Gm and the DAC unit scaled together by 1.7 with no
offset cells fit every case.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Conditions
   * - ss_rc_low
     - ss, 3.0 V, -20 C, low resistors and capacitors (low MIM)
   * - ss_cold_typ_rc
     - ss, 3.0 V, -20 C, typical resistors and capacitors
   * - ss_cold
     - ss, 3.0 V, -20 C, high resistors and capacitors (high MIM)

Without mismatch
----------------

Errors are the settled output after calibration and at the reset code 01100, against 8.00 V.
The code for 8.00 V is where a DAC extended past 31 with its mean step would put the output
exactly on 8.00 V, so a figure above 31 says by how much the range runs out. The clock is the
settled clock after calibration. The extracted pump is characterised at 10, 16 and 25 MHz, and
its figures are extrapolated above 25 MHz (Loop and calibration model note).

.. list-table::
   :header-rows: 1

   * - Corner
     - VCO speed
     - Gm
     - Final code
     - Code for 8.00 V
     - Trimmed error (mV)
     - Untrimmed error (mV)
     - Clock (MHz)
     - Within 2 to 29
   * - ss_rc_low
     - 0.8
     - 0.7
     - 31
     - 40.6
     - -117.9
     - -602.7
     - 24.8
     - no
   * - ss_rc_low
     - 0.8
     - 1.0
     - 31
     - 40.6
     - -104.5
     - -492.6
     - 25.1
     - no
   * - ss_rc_low
     - 0.8
     - 1.3
     - 31
     - 40.6
     - -94.1
     - -419.7
     - 25.4
     - no
   * - ss_rc_low
     - 1.0
     - 0.7
     - 31
     - 31.3
     - +1.8
     - -420.9
     - 29.3
     - no
   * - ss_rc_low
     - 1.0
     - 1.0
     - 31
     - 31.3
     - +1.7
     - -343.3
     - 29.3
     - no
   * - ss_rc_low
     - 1.0
     - 1.3
     - 31
     - 31.3
     - +1.5
     - -291.8
     - 29.3
     - no
   * - ss_rc_low
     - 1.2
     - 0.7
     - 24
     - 25.0
     - -6.1
     - -289.7
     - 28.8
     - yes
   * - ss_rc_low
     - 1.2
     - 1.0
     - 24
     - 25.0
     - -5.7
     - -237.2
     - 28.8
     - yes
   * - ss_rc_low
     - 1.2
     - 1.3
     - 24
     - 25.0
     - -5.3
     - -202.1
     - 28.8
     - yes
   * - ss_cold_typ_rc
     - 0.8
     - 0.7
     - 31
     - 32.6
     - -24.3
     - -559.3
     - 20.5
     - no
   * - ss_cold_typ_rc
     - 0.8
     - 1.0
     - 31
     - 32.6
     - -21.0
     - -453.5
     - 20.5
     - no
   * - ss_cold_typ_rc
     - 0.8
     - 1.3
     - 31
     - 32.6
     - -18.5
     - -382.2
     - 20.5
     - no
   * - ss_cold_typ_rc
     - 1.0
     - 0.7
     - 24
     - 24.9
     - -10.2
     - -376.0
     - 20.7
     - yes
   * - ss_cold_typ_rc
     - 1.0
     - 1.0
     - 24
     - 24.9
     - -8.7
     - -301.9
     - 20.7
     - yes
   * - ss_cold_typ_rc
     - 1.0
     - 1.3
     - 24
     - 24.9
     - -7.6
     - -253.3
     - 20.7
     - yes
   * - ss_cold_typ_rc
     - 1.2
     - 0.7
     - 19
     - 19.9
     - -10.7
     - -238.7
     - 20.7
     - yes
   * - ss_cold_typ_rc
     - 1.2
     - 1.0
     - 19
     - 19.9
     - -9.0
     - -191.4
     - 20.7
     - yes
   * - ss_cold_typ_rc
     - 1.2
     - 1.3
     - 19
     - 19.9
     - -7.8
     - -160.3
     - 20.7
     - yes
   * - ss_cold
     - 0.8
     - 0.7
     - 29
     - 29.8
     - -7.7
     - -511.4
     - 17.0
     - yes
   * - ss_cold
     - 0.8
     - 1.0
     - 29
     - 29.8
     - -6.6
     - -411.1
     - 17.0
     - yes
   * - ss_cold
     - 0.8
     - 1.3
     - 29
     - 29.8
     - -5.7
     - -345.5
     - 17.1
     - yes
   * - ss_cold
     - 1.0
     - 0.7
     - 22
     - 22.7
     - -7.6
     - -328.3
     - 17.0
     - yes
   * - ss_cold
     - 1.0
     - 1.0
     - 22
     - 22.7
     - -6.4
     - -263.3
     - 17.1
     - yes
   * - ss_cold
     - 1.0
     - 1.3
     - 22
     - 22.7
     - -5.5
     - -220.7
     - 17.1
     - yes
   * - ss_cold
     - 1.2
     - 0.7
     - 17
     - 18.0
     - -18.1
     - -195.5
     - 16.9
     - yes
   * - ss_cold
     - 1.2
     - 1.0
     - 17
     - 18.0
     - -14.7
     - -156.4
     - 17.0
     - yes
   * - ss_cold
     - 1.2
     - 1.3
     - 18
     - 18.0
     - +8.8
     - -130.9
     - 17.2
     - yes

With 20 mismatch seeds at ss_rc_low
-----------------------------------

.. list-table::
   :header-rows: 1

   * - VCO speed
     - Gm
     - Final codes
     - Codes for 8.00 V
     - Worst trimmed error (mV)
     - Seeds within 2 to 29
   * - 0.8
     - 0.7
     - 31 to 31
     - 39.5 to 43.3
     - 157.2
     - 0 of 20
   * - 0.8
     - 1.0
     - 31 to 31
     - 39.5 to 43.3
     - 138.7
     - 0 of 20
   * - 0.8
     - 1.3
     - 31 to 31
     - 39.6 to 43.3
     - 124.7
     - 0 of 20
   * - 1.0
     - 0.7
     - 29 to 31
     - 30.4 to 33.6
     - 37.0
     - 1 of 20
   * - 1.0
     - 1.0
     - 29 to 31
     - 30.4 to 33.6
     - 33.9
     - 1 of 20
   * - 1.0
     - 1.3
     - 29 to 31
     - 30.3 to 33.6
     - 29.7
     - 1 of 20
   * - 1.2
     - 0.7
     - 23 to 27
     - 24.2 to 27.1
     - 21.6
     - 20 of 20
   * - 1.2
     - 1.0
     - 23 to 27
     - 24.1 to 27.1
     - 21.1
     - 20 of 20
   * - 1.2
     - 1.3
     - 23 to 27
     - 24.0 to 27.1
     - 18.1
     - 20 of 20

Changes studied in the model
----------------------------

Each change below is applied to the block figures of the same model runs, in the model only, and no
netlist or model default is changed. A change is given in offset cells of the DAC unit, as a scale
of every DAC cell (offset, bits and round cell, as a change of the unit current from the bias would
give), and as a scale of the controller's Gm that leaves its offset current and limits alone. Every
change covers the eight corners below without mismatch and 20 mismatch seeds at ss_rc_low and at
ff_rc_high, each with the VCO speed at 0.8, 1.0 and 1.2 and Gm at 0.7, 1.0 and 1.3, so 432 cases in
all. You can print the same figures for a change of your own with ``python3 model/trim_range.py
--reuse --offset-units 2 --unit-scale 1.5 --gm-scale 2``, which leaves this file alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Conditions
   * - ss_rc_low
     - ss, 3.0 V, -20 C, low resistors and capacitors (low MIM)
   * - ss_cold_typ_rc
     - ss, 3.0 V, -20 C, typical resistors and capacitors
   * - ss_cold
     - ss, 3.0 V, -20 C, high resistors and capacitors (high MIM)
   * - tt
     - tt, 3.3 V, 27 C, typical resistors and capacitors
   * - ss_hot_res_low
     - ss, 3.3 V, 85 C, low resistors and capacitors (low MIM)
   * - ff_hot_low_vdd
     - ff, 3.0 V, 85 C, typical resistors and capacitors
   * - ff_hot
     - ff, 3.6 V, 85 C, low resistors and capacitors (low MIM)
   * - ff_rc_high
     - ff, 3.6 V, 85 C, high resistors and capacitors (high MIM)

The trim step is the figure of the ``trimstep`` testbench, which holds the control current and reads
the change of vfb, so it is the unit current over Gm beta and does not depend on the loop gain. The
column below scales its worst transistor figure, 45.1 mV over 20 seeds at ff_hot_low_vdd (Crossings
document), by the unit scale over the Gm scale, with the Gm knob at 1.0. The specification's limit
is 50 mV, so the unit alone can grow by at most 1.10.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Final codes
     - Codes for 8.00 V
     - Worst trimmed error (mV)
     - Within 2 to 29
     - Trim step (mV)
   * - Present
     - none
     - 2 to 31
     - 2.5 to 43.3
     - 157.2
     - 306 of 432
     - 45.1
   * - 1, recentred
     - offset +14 units
     - 0 to 29
     - -11.5 to 29.3
     - 612.4
     - 210 of 432
     - 45.1
   * - 2, larger step
     - offset +4 units, unit x 1.1
     - 0 to 31
     - -2.1 to 35.0
     - 144.5
     - 234 of 432
     - 49.6
   * - 3, Gm x 2
     - Gm x 2
     - 1 to 31
     - 1.9 to 43.3
     - 120.8
     - 305 of 432
     - 22.6
   * - 3, Gm x 4
     - Gm x 4
     - 1 to 31
     - 0.8 to 43.5
     - 86.1
     - 305 of 432
     - 11.3
   * - 3, Gm and unit x 1.7
     - offset -4 units, unit x 1.7, Gm x 1.7
     - 3 to 28
     - 3.6 to 27.8
     - 49.6
     - 432 of 432
     - 45.1

Final codes at each corner
^^^^^^^^^^^^^^^^^^^^^^^^^^

.. list-table::
   :header-rows: 1

   * - Corner
     - Present
     - 1, recentred
     - 2, larger step
     - 3, Gm x 2
     - 3, Gm x 4
     - 3, Gm and unit x 1.7
   * - ss_rc_low
     - 24 to 31
     - 11 to 26
     - 17 to 31
     - 24 to 31
     - 24 to 31
     - 16 to 26
   * - ss_cold_typ_rc
     - 19 to 31
     - 5 to 18
     - 13 to 25
     - 19 to 31
     - 19 to 31
     - 14 to 21
   * - ss_cold
     - 17 to 29
     - 3 to 16
     - 12 to 22
     - 18 to 29
     - 18 to 29
     - 12 to 19
   * - tt
     - 8 to 14
     - 0 to 0
     - 3 to 9
     - 8 to 14
     - 8 to 14
     - 7 to 11
   * - ss_hot_res_low
     - 8 to 16
     - 0 to 2
     - 3 to 10
     - 8 to 16
     - 8 to 16
     - 7 to 11
   * - ff_hot_low_vdd
     - 6 to 13
     - 0 to 0
     - 1 to 7
     - 6 to 13
     - 6 to 13
     - 6 to 10
   * - ff_hot
     - 4 to 9
     - 0 to 0
     - 0 to 4
     - 4 to 9
     - 4 to 9
     - 4 to 7
   * - ff_rc_high
     - 3 to 8
     - 0 to 0
     - 0 to 3
     - 3 to 8
     - 3 to 8
     - 4 to 7
   * - ss_rc_low, 20 seeds
     - 23 to 31
     - 9 to 29
     - 16 to 31
     - 23 to 31
     - 23 to 31
     - 15 to 28
   * - ff_rc_high, 20 seeds
     - 2 to 10
     - 0 to 0
     - 0 to 4
     - 1 to 10
     - 1 to 11
     - 3 to 8

Recentring
^^^^^^^^^^

Without any change the codes needed for 8.00 V run from 2.5 at ff_rc_high with the VCO at 1.2 and Gm
at 1.3 to 43.3 at ss_rc_low with the VCO at 0.8 and Gm at 0.7, a spread of 40.9 units against the 27
steps from code 2 to code 29. The smallest whole shift that ends every ss_rc_low case at or below
code 29 is +14 offset units. It moves every other code down by as much, so the lowest final code
becomes 0, and the lowest code needed is -11.5, at ff_rc_high with the VCO at 1.2 and Gm at 1.3. No
shift of the offset alone can fit both ends.

Larger step
^^^^^^^^^^^

A unit 1.10 times larger reaches the trim step limit at the worst crossing and gives the DAC 29.7 of
the present units between codes 2 and 29, still short of the 40.9 needed. With the offset recentred
by +4 units the final codes run from 0 to 31, and 198 of 432 cases end outside.

Higher loop gain
^^^^^^^^^^^^^^^^

A higher Gm shrinks the static error before trim, but the search aims at vfb equal to VREF, where
the controller's output is its small offset current whatever its Gm. The DAC must therefore supply
nearly the same current, and the codes move only by the mismatch terms that Gm multiplies (the
comparator offset and the divider's ratio error). Over all cases the codes needed for 8.00 V move by
at most 2.3, and the final codes change in 53 cases at Gm x 2 and in 137 at Gm x 4, by at most 2.
What a higher Gm does buy is a smaller trim step, so the unit can grow with it. The table gives the
loop at the settled point after calibration, with the VCO speed and Gm knobs at 1.0, and the
untrimmed error at the reset code. A loop gain below 1 has no crossover.

.. list-table::
   :header-rows: 1

   * - Corner
     - Attempt
     - Loop gain
     - Crossover (kHz)
     - Phase margin (deg)
     - Overshoot (%)
     - Untrimmed error (mV)
   * - tt
     - Present
     - 4.17
     - 26.8
     - 92.9
     - 0.0
     - +39.7
   * - tt
     - 3, Gm x 2
     - 8.32
     - 51.6
     - 76.5
     - 1.9
     - +21.8
   * - tt
     - 3, Gm x 4
     - 16.62
     - 92.2
     - 59.6
     - 13.1
     - +11.2
   * - tt
     - 3, Gm and unit x 1.7
     - 7.09
     - 44.6
     - 80.3
     - 0.7
     - +117.0
   * - ss_cold
     - Present
     - 1.50
     - 7.9
     - 128.0
     - 0.0
     - -263.3
   * - ss_cold
     - 3, Gm x 2
     - 2.99
     - 19.6
     - 100.3
     - 0.0
     - -161.3
   * - ss_cold
     - 3, Gm x 4
     - 5.97
     - 39.0
     - 81.9
     - 0.9
     - -91.8
   * - ss_cold
     - 3, Gm and unit x 1.7
     - 2.56
     - 16.4
     - 105.3
     - 0.0
     - -107.5
   * - ff_hot
     - Present
     - 5.95
     - 41.6
     - 85.7
     - 0.0
     - +206.9
   * - ff_hot
     - 3, Gm x 2
     - 11.91
     - 78.6
     - 69.4
     - 5.2
     - +111.9
   * - ff_hot
     - 3, Gm x 4
     - 23.83
     - 133.1
     - 54.1
     - 18.4
     - +58.0
   * - ff_hot
     - 3, Gm and unit x 1.7
     - 10.06
     - 67.8
     - 73.5
     - 2.8
     - +230.5
   * - ss_rc_low
     - Present
     - 0.25
     - none
     - no crossover
     - 0.0
     - -343.3
   * - ss_rc_low
     - 3, Gm x 2
     - 0.51
     - none
     - no crossover
     - 0.0
     - -219.1
   * - ss_rc_low
     - 3, Gm x 4
     - 1.04
     - 2.8
     - 163.7
     - 0.0
     - -132.2
   * - ss_rc_low
     - 3, Gm and unit x 1.7
     - 0.50
     - none
     - no crossover
     - 0.0
     - -177.2
   * - ff_rc_high
     - Present
     - 6.82
     - 34.3
     - 80.9
     - 0.6
     - +235.8
   * - ff_rc_high
     - 3, Gm x 2
     - 13.63
     - 61.9
     - 64.6
     - 9.2
     - +126.3
   * - ff_rc_high
     - 3, Gm x 4
     - 27.25
     - 102.9
     - 48.5
     - 23.5
     - +65.2
   * - ff_rc_high
     - 3, Gm and unit x 1.7
     - 11.61
     - 54.3
     - 68.5
     - 6.5
     - +247.5

Over the eight corners and the nine knob settings the worst figures are:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Lowest phase margin (deg)
     - At
     - Largest overshoot (%)
     - At
   * - Present
     - 70.5
     - ff_rc_high with the VCO at 1.2 and Gm at 1.3
     - 5.2
     - ff_rc_high with the VCO at 1.2 and Gm at 1.3
   * - 3, Gm x 2
     - 53.8
     - ff_rc_high with the VCO at 1.2 and Gm at 1.3
     - 18.3
     - ff_rc_high with the VCO at 1.2 and Gm at 1.3
   * - 3, Gm x 4
     - 44.1
     - ff_rc_high with the VCO at 1.2 and Gm at 1.3
     - 32.0
     - ff_rc_high with the VCO at 1.2 and Gm at 1.3
   * - 3, Gm and unit x 1.7
     - 57.8
     - ff_rc_high with the VCO at 1.2 and Gm at 1.3
     - 14.8
     - ff_rc_high with the VCO at 1.2 and Gm at 1.3

Conclusion
^^^^^^^^^^

Gm and the DAC unit scaled together by 1.7, with no offset cells, end every one of the 432 cases
between codes 2 and 29 (codes 3 to 28). The trim step, scaled from the transistor figure, stays at
45.1 mV, and the worst trimmed error is 49.6 mV against the specification's 100 mV. The offset alone
cannot do it, because the codes needed spread over 40.9 units, the step alone can grow by only 1.10
within the limit, and Gm alone leaves the codes where they are.

The loop pays for the higher Gm at the fast end. At ff_rc_high with the knobs at 1.0 the phase
margin falls from 80.9 to 68.5 deg and the overshoot rises from 0.6 to 6.5 %. At ff_rc_high with the
VCO at 1.2 and Gm at 1.3 the model's overshoot reaches 14.8 %, within the specification's 15 %, and
the ``step`` testbench must confirm it on transistors. At the same setting Gm x 2 gives 18.3 %, and
Gm x 4 gives 32.0 % with 44.1 deg of margin.

The larger unit with no offset cells also moves the reset code 01100 away from the typical code, so
the output before trim at ff_rc_high changes from +235.8 mV to +247.5 mV with the knobs at 1.0, and
the start-up peak must be confirmed against the ratings on transistors.

In the circuit the change would take:

- gmctrl: Gm up by 1.7. The degeneration resistor (xrdeg, 15 kOhm) sits beside about 10 kOhm of 2/gm, so a shorter resistor alone would leave 2/gm dominant and the step would no longer be a resistor ratio. The input pair's gm must rise with it, from wider input devices (xm1, xm2) or more tail current (xmta, xmtb), which also moves the saturation currents and the supply current;
- tdac and bias: a unit 1.7 times larger, from a larger ib_dac sink or from fewer reference units in the diode (xpref), and the 4 offset cells (xpoff) and their switch (xnoff) left out.

The transistor testbenches would have to confirm it: ``gmctrl`` for the new Gm and its linear range,
``trimstep`` and ``daclin`` for the step and the unit matching over 20 seeds, ``step`` and
``ripple`` for the overshoot and ripple at the higher loop gain, ``top`` for the codes that
calibration picks and the ratings during start-up, and the model bench at every crossing.

The slow end is set by the pump, which needs a clock near 29 MHz at ss_rc_low. A pump that holds its
load at a lower clock with the MIM low would narrow the spread without touching the loop. That
change was not studied here.
