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
seeds at ss_rc_low a code up to 43.3 would be needed, and the trimmed error reaches 157.2 mV.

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
