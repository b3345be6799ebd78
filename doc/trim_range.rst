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
ss_rc_low with the VCO at 0.8 and Gm at 1.3, which would need code 39.1 for 8.00 V. With 20 mismatch
seeds at ss_rc_low a code up to 41.4 would be needed, and the trimmed error reaches 127.5 mV. Of the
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
     - 39.0
     - -99.4
     - -593.3
     - 25.2
     - no
   * - ss_rc_low
     - 0.8
     - 1.0
     - 31
     - 39.0
     - -88.6
     - -485.9
     - 25.5
     - no
   * - ss_rc_low
     - 0.8
     - 1.3
     - 31
     - 39.1
     - -80.2
     - -414.5
     - 25.7
     - no
   * - ss_rc_low
     - 1.0
     - 0.7
     - 30
     - 30.0
     - +4.4
     - -409.5
     - 29.3
     - no
   * - ss_rc_low
     - 1.0
     - 1.0
     - 30
     - 30.0
     - +4.1
     - -334.7
     - 29.3
     - no
   * - ss_rc_low
     - 1.0
     - 1.3
     - 30
     - 30.0
     - +3.8
     - -285.0
     - 29.2
     - no
   * - ss_rc_low
     - 1.2
     - 0.7
     - 24
     - 24.0
     - +5.2
     - -277.4
     - 29.3
     - yes
   * - ss_rc_low
     - 1.2
     - 1.0
     - 24
     - 24.0
     - +4.8
     - -227.7
     - 29.3
     - yes
   * - ss_rc_low
     - 1.2
     - 1.3
     - 24
     - 24.0
     - +4.5
     - -194.4
     - 29.3
     - yes
   * - ss_cold_typ_rc
     - 0.8
     - 0.7
     - 31
     - 31.6
     - -1.9
     - -548.1
     - 20.8
     - no
   * - ss_cold_typ_rc
     - 0.8
     - 1.0
     - 31
     - 31.6
     - -1.7
     - -445.3
     - 20.8
     - no
   * - ss_cold_typ_rc
     - 0.8
     - 1.3
     - 31
     - 31.6
     - -1.6
     - -375.5
     - 20.8
     - no
   * - ss_cold_typ_rc
     - 1.0
     - 0.7
     - 24
     - 24.0
     - +10.8
     - -362.9
     - 21.0
     - yes
   * - ss_cold_typ_rc
     - 1.0
     - 1.0
     - 24
     - 24.0
     - +9.0
     - -292.1
     - 21.0
     - yes
   * - ss_cold_typ_rc
     - 1.0
     - 1.3
     - 24
     - 24.0
     - +7.8
     - -245.4
     - 21.0
     - yes
   * - ss_cold_typ_rc
     - 1.2
     - 0.7
     - 19
     - 19.2
     - +8.4
     - -224.6
     - 21.0
     - yes
   * - ss_cold_typ_rc
     - 1.2
     - 1.0
     - 19
     - 19.2
     - +6.9
     - -180.6
     - 20.9
     - yes
   * - ss_cold_typ_rc
     - 1.2
     - 1.3
     - 19
     - 19.2
     - +5.8
     - -151.5
     - 20.9
     - yes
   * - ss_cold
     - 0.8
     - 0.7
     - 28
     - 28.8
     - -8.3
     - -499.7
     - 17.0
     - yes
   * - ss_cold
     - 0.8
     - 1.0
     - 28
     - 28.8
     - -7.0
     - -402.5
     - 17.1
     - yes
   * - ss_cold
     - 0.8
     - 1.3
     - 28
     - 28.8
     - -6.1
     - -338.7
     - 17.1
     - yes
   * - ss_cold
     - 1.0
     - 0.7
     - 22
     - 22.0
     - +15.0
     - -315.4
     - 17.3
     - yes
   * - ss_cold
     - 1.0
     - 1.0
     - 21
     - 22.0
     - -12.2
     - -253.6
     - 17.0
     - yes
   * - ss_cold
     - 1.0
     - 1.3
     - 21
     - 22.0
     - -10.5
     - -212.9
     - 17.0
     - yes
   * - ss_cold
     - 1.2
     - 0.7
     - 17
     - 17.4
     - +1.6
     - -181.4
     - 17.1
     - yes
   * - ss_cold
     - 1.2
     - 1.0
     - 17
     - 17.4
     - +1.2
     - -145.9
     - 17.1
     - yes
   * - ss_cold
     - 1.2
     - 1.3
     - 17
     - 17.4
     - +0.9
     - -122.4
     - 17.1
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
     - 36.3 to 41.1
     - 127.5
     - 0 of 20
   * - 0.8
     - 1.0
     - 31 to 31
     - 36.4 to 41.3
     - 115.0
     - 0 of 20
   * - 0.8
     - 1.3
     - 31 to 31
     - 36.4 to 41.4
     - 105.4
     - 0 of 20
   * - 1.0
     - 0.7
     - 27 to 31
     - 27.6 to 31.9
     - 23.0
     - 8 of 20
   * - 1.0
     - 1.0
     - 27 to 31
     - 27.7 to 32.0
     - 21.2
     - 8 of 20
   * - 1.0
     - 1.3
     - 27 to 31
     - 27.7 to 32.2
     - 25.1
     - 7 of 20
   * - 1.2
     - 0.7
     - 21 to 25
     - 21.8 to 25.7
     - 32.4
     - 20 of 20
   * - 1.2
     - 1.0
     - 21 to 25
     - 21.8 to 25.9
     - 27.6
     - 20 of 20
   * - 1.2
     - 1.3
     - 21 to 25
     - 21.9 to 26.0
     - 24.6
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
column below scales its worst transistor figure, 43.0 mV over 20 seeds at ss_cold (trimstep in CI;
at most 42.98 mV at the crossings, Crossings document), by the unit scale over the Gm scale, with
the Gm knob at 1.0. The specification's limit is 50 mV, so the unit alone can grow by at most 1.16.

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
     - 4 to 31
     - 4.1 to 41.4
     - 127.5
     - 326 of 432
     - 43.0
   * - 1, recentred
     - offset +12 units
     - 0 to 29
     - -7.9 to 29.4
     - 338.1
     - 219 of 432
     - 43.0
   * - 2, larger step
     - offset +3 units, unit x 1.16
     - 0 to 31
     - -0.1 to 32.1
     - 36.3
     - 339 of 432
     - 49.9
   * - 3, Gm x 2
     - Gm x 2
     - 3 to 31
     - 3.4 to 42.0
     - 102.7
     - 326 of 432
     - 21.5
   * - 3, Gm x 4
     - Gm x 4
     - 3 to 31
     - 2.1 to 43.2
     - 77.7
     - 335 of 432
     - 10.8
   * - 3, Gm and unit x 1.7
     - offset -4 units, unit x 1.7, Gm x 1.7
     - 4 to 26
     - 4.5 to 27.0
     - 38.3
     - 432 of 432
     - 43.0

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
     - 12 to 27
     - 16 to 30
     - 23 to 31
     - 23 to 31
     - 16 to 25
   * - ss_cold_typ_rc
     - 19 to 31
     - 7 to 19
     - 12 to 24
     - 19 to 31
     - 19 to 31
     - 13 to 20
   * - ss_cold
     - 17 to 28
     - 5 to 16
     - 11 to 21
     - 17 to 28
     - 17 to 28
     - 12 to 19
   * - tt
     - 8 to 16
     - 0 to 4
     - 4 to 10
     - 8 to 16
     - 8 to 16
     - 7 to 11
   * - ss_hot_res_low
     - 13 to 22
     - 1 to 10
     - 7 to 16
     - 13 to 22
     - 13 to 22
     - 10 to 15
   * - ff_hot_low_vdd
     - 9 to 17
     - 0 to 5
     - 4 to 11
     - 9 to 17
     - 9 to 17
     - 8 to 12
   * - ff_hot
     - 6 to 12
     - 0 to 0
     - 2 to 7
     - 6 to 12
     - 6 to 12
     - 6 to 9
   * - ff_rc_high
     - 5 to 11
     - 0 to 0
     - 1 to 6
     - 5 to 11
     - 5 to 11
     - 5 to 9
   * - ss_rc_low, 20 seeds
     - 21 to 31
     - 9 to 29
     - 14 to 31
     - 21 to 31
     - 21 to 31
     - 14 to 26
   * - ff_rc_high, 20 seeds
     - 4 to 13
     - 0 to 1
     - 0 to 7
     - 3 to 13
     - 3 to 13
     - 4 to 10

Recentring
^^^^^^^^^^

Without any change the codes needed for 8.00 V run from 4.1 at ff_rc_high with the VCO at 1.2 and Gm
at 1.3 to 41.4 at ss_rc_low with the VCO at 0.8 and Gm at 1.3, a spread of 37.4 units against the 27
steps from code 2 to code 29. The smallest whole shift that ends every ss_rc_low case at or below
code 29 is +12 offset units. It moves every other code down by as much, so the lowest final code
becomes 0, and the lowest code needed is -7.9, at ff_rc_high with the VCO at 1.2 and Gm at 1.3. No
shift of the offset alone can fit both ends.

Larger step
^^^^^^^^^^^

A unit 1.16 times larger reaches the trim step limit at the worst crossing and gives the DAC 31.3 of
the present units between codes 2 and 29, still short of the 37.4 needed. With the offset recentred
by +3 units the final codes run from 0 to 31, and 93 of 432 cases end outside.

Higher loop gain
^^^^^^^^^^^^^^^^

A higher Gm shrinks the static error before trim, but the search aims at vfb equal to VREF, where
the controller's output is its small offset current whatever its Gm. The DAC must therefore supply
nearly the same current, and the codes move only by the mismatch terms that Gm multiplies (the
comparator offset and the divider's ratio error). Over all cases the codes needed for 8.00 V move by
at most 2.2, and the final codes change in 33 cases at Gm x 2 and in 103 at Gm x 4, by at most 1.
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
     - 4.10
     - 26.3
     - 93.4
     - 0.0
     - +5.3
   * - tt
     - 3, Gm x 2
     - 8.18
     - 50.8
     - 76.9
     - 1.8
     - +2.7
   * - tt
     - 3, Gm x 4
     - 16.34
     - 91.0
     - 60.0
     - 12.7
     - +1.1
   * - tt
     - 3, Gm and unit x 1.7
     - 6.90
     - 43.6
     - 80.9
     - 0.5
     - +90.3
   * - ss_cold
     - Present
     - 1.49
     - 7.8
     - 128.3
     - 0.0
     - -253.6
   * - ss_cold
     - 3, Gm x 2
     - 2.97
     - 19.4
     - 100.5
     - 0.0
     - -156.0
   * - ss_cold
     - 3, Gm x 4
     - 5.91
     - 38.6
     - 82.2
     - 0.8
     - -88.9
   * - ss_cold
     - 3, Gm and unit x 1.7
     - 2.47
     - 15.8
     - 106.4
     - 0.0
     - -98.1
   * - ff_hot
     - Present
     - 5.80
     - 40.5
     - 86.2
     - 0.0
     - +83.4
   * - ff_hot
     - 3, Gm x 2
     - 11.62
     - 76.9
     - 69.9
     - 4.8
     - +44.8
   * - ff_hot
     - 3, Gm x 4
     - 23.28
     - 130.9
     - 54.5
     - 18.0
     - +23.0
   * - ff_hot
     - 3, Gm and unit x 1.7
     - 9.95
     - 66.9
     - 73.7
     - 2.7
     - +133.1
   * - ss_rc_low
     - Present
     - 0.26
     - none
     - no crossover
     - 0.0
     - -334.7
   * - ss_rc_low
     - 3, Gm x 2
     - 0.53
     - none
     - no crossover
     - 0.0
     - -214.6
   * - ss_rc_low
     - 3, Gm x 4
     - 1.25
     - 7.5
     - 140.8
     - 0.0
     - -129.7
   * - ss_rc_low
     - 3, Gm and unit x 1.7
     - 0.58
     - none
     - no crossover
     - 0.0
     - -169.7
   * - ff_rc_high
     - Present
     - 6.60
     - 33.4
     - 81.6
     - 0.5
     - +112.4
   * - ff_rc_high
     - 3, Gm x 2
     - 13.23
     - 60.4
     - 65.2
     - 8.8
     - +60.0
   * - ff_rc_high
     - 3, Gm x 4
     - 26.48
     - 100.9
     - 48.6
     - 23.4
     - +30.8
   * - ff_rc_high
     - 3, Gm and unit x 1.7
     - 11.22
     - 52.8
     - 69.2
     - 6.0
     - +150.8

Over the eight corners and the nine knob settings the worst figures are:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Lowest phase margin (deg)
     - At
     - Largest overshoot (%)
     - At
   * - Present
     - 71.1
     - ff_rc_high with the VCO at 1.2 and Gm at 1.3
     - 4.9
     - ff_rc_high with the VCO at 1.2 and Gm at 1.3
   * - 3, Gm x 2
     - 54.3
     - ff_rc_high with the VCO at 1.2 and Gm at 1.3
     - 17.9
     - ff_rc_high with the VCO at 1.2 and Gm at 1.3
   * - 3, Gm x 4
     - 44.2
     - ff_rc_high with the VCO at 1.2 and Gm at 1.3
     - 31.4
     - ff_rc_high with the VCO at 1.2 and Gm at 1.3
   * - 3, Gm and unit x 1.7
     - 58.3
     - ff_rc_high with the VCO at 1.2 and Gm at 1.3
     - 14.4
     - ff_rc_high with the VCO at 1.2 and Gm at 1.3

Conclusion
^^^^^^^^^^

Gm and the DAC unit scaled together by 1.7, with no offset cells, end every one of the 432 cases
between codes 2 and 29 (codes 4 to 26). The trim step, scaled from the transistor figure, stays at
43.0 mV, and the worst trimmed error is 38.3 mV against the specification's 100 mV. The offset alone
cannot do it, because the codes needed spread over 37.4 units, the step alone can grow by only 1.16
within the limit, and Gm alone leaves the codes where they are.

The loop pays for the higher Gm at the fast end. At ff_rc_high with the knobs at 1.0 the phase
margin falls from 81.6 to 69.2 deg and the overshoot rises from 0.5 to 6.0 %. At ff_rc_high with the
VCO at 1.2 and Gm at 1.3 the model's overshoot reaches 14.4 %, within the specification's 15 %, and
the ``step`` testbench must confirm it on transistors. At the same setting Gm x 2 gives 17.9 %, and
Gm x 4 gives 31.4 % with 44.2 deg of margin.

The larger unit with no offset cells also moves the reset code 01100 away from the typical code, so
the output before trim at ff_rc_high changes from +112.4 mV to +150.8 mV with the knobs at 1.0, and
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
