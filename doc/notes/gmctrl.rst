Transconductance controller
===========================

Design
------

The controller is a PMOS differential pair on VDDA with split tails and a res_high_po degeneration resistor between the two sources, loaded by an NMOS current mirror. The 2.5 uA that the bias block sinks from ib_ctl flows in a diode-connected PMOS unit (w=4 l=2). Each side of the pair gets six such units, so each tail carries 15 uA and I_T is 30 uA. The resistor carries only the signal current, so it costs no headroom at 3.0 V. Each input device is four repeated pfet_g5v0d10v5 of w=20 l=0.5, and the degeneration resistor is w=1.41 l=57 (15 kOhm). The mirror devices are w=12 l=4, wide enough that the diode voltage (0.96 V) matches ictl near its settled value, which keeps the systematic offset below 30 nA.

The output current into ictl is Gm (vref - vfb). It is zero at balance, rises when vfb falls below vref, and saturates near +28 uA and -27 uA. The inputs are gates only.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - vdda
     - 3.0 to 3.6 V supply
   * - vref
     - 1.200 V reference, gate only
   * - vfb
     - divider tap, gate only
   * - ib_ctl
     - diode-connected PMOS for the 2.5 uA bias sink
   * - ictl
     - output current into the VCO input, 0.6 to 1.3 V
   * - vss
     - ground

Results
-------

Figures from the gmctrl testbench (schematic, ``signoff sim signoff/oriva.toml gmctrl --corner tt,ss_cold,ff_hot``). vref is driven through 10 kOhm, vfb through 510 kOhm, and ib_ctl by a 2.5 uA sink. The output drives the real VCO input with 6.5 uA of offset and trim current added. A second copy has its output held at 0.6 V and at 1.3 V through 1 kOhm to measure the saturation currents.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Gm at balance into the VCO (uS)
     - 81.0
     - 76.8
     - 84.6
   * - Output current at balance (uA)
     - 0.32
     - 0.22
     - 0.45
   * - Gm, output held at 0.6 V / 1.3 V (uS)
     - 83.1 / 83.6
     - 78.2 / 78.6
     - 87.7 / 88.3
   * - Saturation at 0.6 V, vfb low / high (uA)
     - +28.4 / -26.8
     - +27.5 / -25.7
     - +29.1 / -27.4
   * - Supply current (uA)
     - 32.3
     - 31.3
     - 33.1
   * - ictl at balance (V)
     - 0.958
     - 1.024
     - 0.882

The loop constant Kcv is this Gm times the VCO slope at 6.5 uA from the vcocurve testbench: 133 MHz/V at tt, 112 MHz/V at ss_cold (-14 %) and 160 MHz/V at ff_hot (+23 %), inside the +/-30 % that the loop is designed for. Gm now follows the res_high_po corner (highest at ff_hot, where the resistor is low), as the DAC unit does, so the trim step stays between 38 and 43 mV (trimstep testbench, three corners).

Failures and fixes
------------------

The first cut used a pair of w=20 l=1 with a 10 kOhm resistor and gave 51 uS. The pair's own 2/gm was about 28 kOhm, more than the 25 kOhm that 80 uS allows in all. The pair was widened to 80 um at l=0.5, which brings gm/I close to its weak-inversion limit (about 18 per volt), and the resistor was cut to 3.7 kOhm.

The first mirror (w=2 l=4) sat at 1.10 V while ictl sat at 0.95 V, and the output read 0.65 uA at balance. Widening the mirror to w=12 moved its diode to 0.96 V and the offset to 13 nA.

A tail of 10 uA was too small for the trim range. The trimstep testbench holds the control current at its code-12 value and steps the code over all 32 values. The DAC then moves the controller output by up to 15 uA, most of its 10 uA range, and the controller's Gm collapsed at the ends of the range. The step at VOUT grew to 230 mV between codes 30 and 31. The tail was raised to 30 uA (six units a side) and the resistor to 15 kOhm, which holds Gm at 80 uS and makes the resistor a larger part of 1/Gm. The largest step then fell to 40 mV at tt.

A Gm 1.7 times larger, with every trim DAC cell 1.7 times larger and the DAC's
offset cells removed, is the one change of the Trim range document that puts
every crossing and seed of the model on codes 3 to 28. It was built on a branch
and not kept. Ten tail units a side (25 uA) with the resistor at l=30 gave
138.7, 132.9 and 142.8 uS at tt, ss_cold and ff_hot (1.69 to 1.73 times), limits
of about +/-46 uA and a worst trim step over 20 seeds of 40.7, 39.3 and 43.2 mV,
and the model then put all 432 cases on codes 3 to 28 with a worst trimmed error
of 45.7 mV, but a model overshoot of 15.8 % at ff_rc_high with the VCO 20 % fast
and Gm 30 % high. In the top testbench the VCO never started at tt, ss_cold or
ff_hot. The controller reached its positive limit while VDDA was still ramping,
the two sides of the ring stayed equal, and clk stayed at VDDA for the whole
150 us. Neither the undamped trapezoidal rule, nor a ring load made 2.5 % wider
on one side, nor a 40 aC kick into a ring node started it, while a 20 fC kick
did. The VCO alone oscillates at those currents from its operating point, so the
stopped state belongs to the ring under a large control current in the top
level, and it is a start-up hazard. Eight tail units (about +40 uA) started it
at tt but not at ff_hot, and six units at the larger resistor kept the VCO
running but let the trim step reach 55.9 mV at ff_hot, because the 25 uA DAC span
is then most of the controller's range. No size was found that starts the VCO at
every corner and keeps the trim step within the specification's 50 mV, so the
controller and the DAC keep the sizes above, and the trim range stays open. A
controller limit that clamps the VCO's input current below its stopping point,
independent of Gm, would be the next step.

Open points
-----------

The resistor now sets about 60 % of 1/Gm, so Gm still carries part of the pair's temperature term. The output current at balance rose from 13 nA to 0.32 uA with the larger tail, which is about 0.7 of a trim code and is removed by the calibration. Mismatch of the new sizes was not run.
