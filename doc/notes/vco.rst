VCO
===

Design
------

The VCO is a four-stage differential ring with the inputs of the first stage crossed. ictl is the input: two diode-connected nfet_g5v0d10v5 units (w=4 l=2) to vss. Every stage tail and the replica bias use one such unit, so each tail carries about half of the input current. Each delay stage is an NMOS pair (w=4 l=0.5) with a symmetric load on each side: a diode-connected pfet_g5v0d10v5 (w=16 l=0.9) beside an equal device whose gate is at vbp. The replica, two of the same PMOS as diodes on one tail unit, sets vbp so that the output swings from VDDA down to vbp. The diode gates of the loads are most of the node capacitance and set the frequency.

A res_xhigh_po leak (w=0.35 l=300, 2.2 MOhm) from ictl to vss takes about 0.4 uA from the input. This pulls the frequency at 2 uA down by about 15 % while it changes the frequency at 27 uA by less than 2 %, which is what lets f at 2 uA stay below 4 MHz at ff_hot while f at 27 uA reaches 35 MHz at ss_cold.

The restorer takes the last stage. Two PMOS (w=8 l=0.5) compare the two outputs as currents. One drives an NMOS diode that is mirrored 1:1 onto the other's drain, so the node pulls up or down with equal strength and switches near the crossing of the two outputs. A small NMOS bleed (w=0.42 l=4, about 1/20 of a tail) on the mirror diode turns the pull-down off within a period at low current. Two inverters (1/0.5 and 2/0.5, then 3/0.5 and 6/0.5) give clk from 0 to VDDA with edges near 1 ns into the pump input.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - vdda
     - 3.0 to 3.6 V supply
   * - ictl
     - control current input, NMOS diode to vss (0.76 to 1.20 V over 2 to 27 uA)
   * - clk
     - pump clock, 0 to VDDA square wave
   * - vss
     - ground

Results
-------

Figures from the vcocurve testbench (schematic). VDDA ramps from 0 V in 1 us through 10 Ohm, and ictl is fed by a current source behind 100 MOhm. clk drives a 50 fF MIM capacitor (standing in for the pump's clock input) and a 20 fF wire load estimate. Each frequency is taken over ten periods that start 2 us after power-up, so every figure also shows a start from rest.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - f at 2 uA (MHz)
     - 3.07
     - 2.65
     - 3.71
   * - f at 6.5 uA (MHz)
     - 10.65
     - 9.32
     - 12.56
   * - f at 15 uA (MHz)
     - 24.12
     - 21.28
     - 27.98
   * - f at 27 uA (MHz)
     - 42.14
     - 37.49
     - 48.45
   * - Slope at 6.5 uA (MHz/uA)
     - 1.639
     - 1.453
     - 1.897
   * - Duty cycle at 6.5 uA (%)
     - 52.2
     - 52.0
     - 52.2
   * - Supply current at 6.5 uA (uA)
     - 23.8
     - 21.0
     - 30.2
   * - Supply current at 27 uA (uA)
     - 89.2
     - 84.3
     - 97.5
   * - ictl at 2 uA (V)
     - 0.850
     - 0.932
     - 0.755
   * - ictl at 6.5 uA (V)
     - 0.953
     - 1.021
     - 0.874
   * - ictl at 27 uA (V)
     - 1.155
     - 1.198
     - 1.107
   * - Restorer node above VDDA at 27 uA (V)
     - 0.20
     - 0.20
     - 0.18

The slope is taken between 6 and 7 uA. The supply current does not include the control current itself. The frequency rises monotonically over the four points at every corner.

Failures and fixes
------------------

The first ring (PMOS loads w=1 l=2, pair w=4 l=0.5, no added capacitance) ran at 35.6 MHz at 6.5 uA and drew 99 uA. Its restorer node only swung from 0.34 V to 1.53 V, so the first inverter conducted all the time. The restorer was too slow for the ring and its mirror diode never turned off.

MIM capacitors of 25 fF on each ring node brought the frequency to 10 MHz, but the ring then reached only 30.6 MHz at 27 uA at ss_cold, and the MIM's own corner spread (about 17 % for a 3.4 um plate) made ff_hot too fast at 2 uA. The capacitors were removed, and the PMOS loads were made wide and short (w=16 l=0.9). Their gates now set the frequency, and the swing (VDDA - vbp, 1.0 V to 1.15 V at tt) grows little with current, so f is nearly proportional to the current.

With plain diode loads mirrored 1:1, the restorer left the mirror diode charged after the PMOS turned off, and at ff_hot and 2 uA clk did not reach VDDA (the restorer node stopped at 2.9 V). A short restorer PMOS that conducts near the crossing and a small bleed on the mirror diode fixed it.

With f nearly proportional to current, the ratio of f at 27 uA at ss_cold to f at 2 uA at ff_hot was still 8.5 against the 8.75 that the two limits need, so f at 2 uA at ff_hot read 4.21 MHz. The leak resistor on ictl fixed this.

Open points
-----------

The restorer node overshoots VDDA by up to 0.20 V, which forward-biases the PMOS drain junction, below the 0.4 V limit. The ring was not run at the crossings (ff at 3.0 V, ss at 3.6 V), and no mismatch run was made. The supply current grows with the control current, so the VCO draws about 90 uA when the loop runs at the top of its range.
