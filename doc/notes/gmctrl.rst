Transconductance controller
===========================

Design
------

The controller is a PMOS differential pair on VDDA with split tails and a res_high_po degeneration resistor between the two sources, loaded by an NMOS current mirror. The 2.5 uA that the bias block sinks from ib_ctl flows in a diode-connected PMOS unit (w=4 l=2). Each side of the pair gets two such units, so each tail carries 5 uA and I_T is 10 uA. The resistor carries only the signal current, so it costs no headroom at 3.0 V. Each input device is four repeated pfet_g5v0d10v5 of w=20 l=0.5, and the degeneration resistor is w=1.41 l=14 (3.7 kOhm). The mirror devices are w=12 l=4, wide enough that the diode voltage (0.96 V) matches ictl near its settled value, which keeps the systematic offset below 30 nA.

The output current into ictl is Gm (vref - vfb). It is zero at balance, rises when vfb falls below vref, and saturates at +10 uA and -10 uA. The inputs are gates only.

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

Figures from the gmctrl testbench (schematic). vref is driven through 10 kOhm, vfb through 510 kOhm, and ib_ctl by a 2.5 uA sink. The output drives the real VCO input with 6.5 uA of offset and trim current added. A second copy has its output held at 0.6 V and at 1.3 V through 1 kOhm to measure the saturation currents.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Gm at balance into the VCO (uS)
     - 79.6
     - 83.0
     - 74.3
   * - Output current at balance (uA)
     - 0.013
     - -0.001
     - 0.027
   * - Gm, output held at 0.6 V / 1.3 V (uS)
     - 81.4 / 81.8
     - 84.4 / 84.9
     - 76.7 / 76.7
   * - Saturation at 0.6 V, vfb low / high (uA)
     - +10.10 / -9.85
     - +9.79 / -9.50
     - +10.32 / -10.09
   * - Saturation at 1.3 V, vfb low / high (uA)
     - +10.09 / -9.97
     - +9.78 / -9.61
     - +10.31 / -10.22
   * - Supply current (uA)
     - 12.5
     - 12.1
     - 12.7
   * - ictl at balance (V)
     - 0.953
     - 1.021
     - 0.875

With 10 mismatch samples at tt, Gm has a sigma of 2.3 uS and the output current at balance a sigma of 0.34 uA. Referred to the input this is 4.3 mV, or about 0.7 of a trim code.

The loop constant Kcv is this Gm times the VCO slope at 6.5 uA from the vcocurve testbench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gm (uS)
     - Slope (MHz/uA)
     - Kcv (MHz/V)
     - From 130 MHz/V
   * - tt
     - 79.6
     - 1.639
     - 130.5
     - +0.4 %
   * - ss_cold
     - 83.0
     - 1.453
     - 120.6
     - -7 %
   * - ff_hot
     - 74.3
     - 1.897
     - 141.0
     - +8 %

Failures and fixes
------------------

The first cut used a pair of w=20 l=1 with a 10 kOhm resistor and gave 51 uS. The pair's own 2/gm was about 28 kOhm, more than the 25 kOhm that 80 uS allows in all. The pair was widened to 80 um at l=0.5, which brings gm/I close to its weak-inversion limit (about 18 per volt), and the resistor was cut to 3.7 kOhm.

The first mirror (w=2 l=4) sat at 1.10 V while ictl sat at 0.95 V, and the output read 0.65 uA at balance. Widening the mirror to w=12 moved its diode to 0.96 V and the offset to 13 nA.

Open points
-----------

The resistor sets only about 15 % of 1/Gm. With I_T at 10 uA and Gm at 80 uS the linear input range is 125 mV, which is hardly more than the 2 n U_T of the pair, so no resistor can dominate. Gm therefore follows gm/I of the pair, which falls with temperature. With the bias held at 2.5 uA, Gm is 12 % higher at ss_cold than at ff_hot. If the bias block takes I_T from VREF across res_high_po, Gm moves with that resistor, as planned, but keeps this temperature term, and the trim step moves with it. Dominant degeneration needs either a larger I_T with a wider saturation range, or gm boosting of the input devices (a flipped voltage follower, for example). Neither was tried. In the bench I_T is fixed at 2.5 uA x 4, so the corner figures above show only the process and temperature part of the spread.
