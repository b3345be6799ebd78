Divider
=======

Design
------

The divider is a string of 40 res_xhigh_po units (w=1.41 l=67.7, about 100 kOhm each) with the body of every unit on vss. The upper leg holds 34 units and a short trim segment (w=1.41 l=4.75, 7.1 kOhm) next to vfb, and the lower leg holds 6 units. A 0.2 pF feed-forward capacitor from vout to vfb is built as a stacked MIM pair (cap_mim_m3_1 on cap_mim_m3_2, 0.4 pF each). The m3 bottom plate is placed on vout, so its parasitic loads the stiff node and not the tap. The tap wiring is modelled as ten 40 fF wire loads spread along the string (0.4 pF in all).

The middle plate of the feed-forward pair (cmid) is tied to u17 through four res_xhigh_po segments of 500 kOhm (2 MOhm). u17 sits at 4.61 V, within 10 mV of the capacitive split of the pair, and it moves by 0.575 of any change of VOUT, exactly as the split does, so the tie carries no current in steady state or on slow changes. The tie only keeps leakage of the two dielectrics from setting the split, and the feed-forward path at the loop's crossover is left as it was.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - vout
     - filtered output, 8.00 V
   * - vfb
     - tap, 0.1500 x VOUT, about 510 kOhm Thevenin
   * - vss
     - ground and resistor bodies

Results
-------

The ratio at 8.0 V, the divider current and the middle plate are taken from one operating point, with VOUT driven through 1 kOhm. The signoff command refuses the divratio testbench at any corner, because the deck never uses {vdd} and the divider has no supply. The figures below therefore come from the same deck run by ngspice under the corner headers that signoff wrote for the step testbench (schematic, no global shunt).

.. list-table::
   :header-rows: 1

   * - Corner
     - Ratio at 8.0 V
     - Ratio at 7.6 V and 8.4 V
     - Current
     - Total resistance
     - cmid
   * - tt
     - 0.15001
     - 0.15000, 0.15003
     - 2.00 uA
     - 4.00 MOhm
     - 4.609 V
   * - ss_cold
     - 0.15001
     - 0.15000, 0.15003
     - 1.74 uA
     - 4.60 MOhm
     - 4.609 V
   * - ff_hot
     - 0.15001
     - 0.15000, 0.15003
     - 2.35 uA
     - 3.40 MOhm
     - 4.609 V

The ratio read 0.15000 before the tie, with the global shunt of 1e12 Ohm on every node. At tt with a relative tolerance of 1e-7, the shunt alone lowers the ratio by 1.4e-5 and the tie lowers it by 0.2e-5, so without the shunt the ratio reads 1.2e-5 higher (0.6 mV lower at VOUT). Both are far inside the divider's error budget.

With 20 mismatch seeds at each corner (``signoff sim signoff/oriva.toml divratio --corner C --samples 20``, one run a corner, before the cmid tie) the ratio has a sigma of 0.000278 at tt, ss_cold and ff_hot alike, which is 0.185 % against the 0.2 % budget, or 14.8 mV sigma at VOUT against the 16 mV budgeted. The seeds ranged from 0.14927 to 0.15046 at tt and ss_cold and to 0.15047 at ff_hot, so the worst seed leaves VOUT 39 mV high. The Pelgrom estimate from the kit's body mismatch coefficient (0.475 % per unit) gives 0.18 %.

Every node voltage of the operating point at tt lies between 0 and 8.0 V, so the false operating point of hundreds of volts that res_xhigh_po can give was not seen here. Only the operating point was checked, not a transient.

Failures and fixes
------------------

The first cut read 0.15027 at 8 V at tt. The kit's substrate voltage coefficient lowers each upper unit by up to 0.44 % near 8 V, so the upper leg was 0.21 % short. A 7.1 kOhm trim segment was added to the upper leg, which brings the ratio to 0.15000.

An earlier cut also brought out a tap vmid near VOUT/2 for the filter's plate ties. The relaxation current of those plates then reached vfb, so the filter got a bias string of its own and the tap was removed.

The first cut left cmid with no DC path, so only the simulator's global shunt held it. In an operating point with VOUT at 8 V it sat at 0 V and the cap_mim_m3_1 half read 8 V, and in silicon leakage would have set the split. Fix: the 2 MOhm tie to u17 described above. The loop testbenches start cmid at 4.6 V.

Open points
-----------

The kit model of res_xhigh_po already contains about 10 fF of poly-to-substrate capacitance per unit (0.4 pF over the string). The 0.4 pF of wire load is added on top of it, so the string carries about 0.8 pF in this netlist.
