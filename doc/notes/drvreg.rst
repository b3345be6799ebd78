Driver rail regulator
=====================

Design
------

The regulator makes vdrv = min(VDDA - 50 mV, 3.1 V) for the pump drivers. A
pfet_g5v0d10v5 pass device (W 120 um, L 0.5 um) runs from VDDA. An NMOS-input
error amplifier compares vref with the divider tap, and a 1 pF MIM capacitor
from the pass gate to vdrv sets the dominant pole (Miller compensation). The
feedback divider is 31 res_high_po units of 100 kOhm (19 above the tap, 12
below), so vdrv is 1.200 V times 31/12. Speed-up capacitors of 1.0 pF and
1.58 pF across the two legs keep the same ratio at high frequency. vdrv is
decoupled by 100 pF (a cap_mim_m3_1 and a cap_mim_m3_2 of 50 pF stacked in
parallel).

The bias block sinks 1.0 uA from a diode-connected PMOS (W 2 um, L 2 um) on
ib_drv, which sits near VDDA - 1.2 V (2.11 V at 3.3 V, tt). A mirror gives
1 uA to an NMOS diode and the tail carries 2 uA. vref drives a gate only.

The feedback goes to the diode side of the PMOS mirror, so a high vdrv raises
the pass gate. At 3.0 V the amplifier saturates and the pass device is fully
on. This is the intended dropout, and vdrv then follows VDDA less the pass
drop.

The subcircuit ``drvreg`` ties the divider top to vdrv inside. The private
``drvreg_core`` brings the divider top out as ``vsense``, so a testbench can
open the loop there without changing the circuit.

Results
-------

The drvreg testbench opens each loop between vdrv and vsense with 1 MH and
1 F, so the operating point is kept. Regulators are placed at 3.3 V and 3.6 V,
and at {vdd}, each with 150 uA and 250 uA of driver load (a resistor to the
same current at 3.1 V, with 5 pF for the bottom plates seen through the on
driver). A margin is taken at {vdd} only when {vdd} is at least 3.2 V. A loop
that does not cross unity gain leaves the figure unprinted.

=========================  ========  =========  ========
Figure (drvreg)            tt        ss_cold    ff_hot
=========================  ========  =========  ========
Worst phase margin         66.7 deg  66.5 deg   66.5 deg
Margin 3.3 V, 150 uA       69.1 deg  68.1 deg   70.0 deg
Margin 3.3 V, 250 uA       75.2 deg  73.9 deg   76.5 deg
Margin 3.6 V, 150 uA       66.7 deg  66.5 deg   66.5 deg
Margin 3.6 V, 250 uA       72.0 deg  71.7 deg   71.9 deg
vdrv at {vdd}, 150 uA      3.101 V   2.991 V    3.102 V
vdrv at {vdd}, 250 uA      3.101 V   2.985 V    3.102 V
Quiescent current          5.47 uA   5.11 uA    6.28 uA
=========================  ========  =========  ========

The crossover is near 1 MHz (3.6 V, 150 uA, tt). At ss_cold the {vdd} loops
are in dropout and are left out, as intended.

One run outside the testbenches drove the real pump at 10.5 MHz (tt). vdrv
averaged 3.101 V and moved between 3.090 V and 3.121 V with each plate edge.

Failures and fixes
------------------

**The divider made a pole near 1 MHz.** The substrate capacitance of the 31
res_high_po units, against 3.1 MOhm, rolled off the tap just above the
crossover. The phase margin was 30 deg to 44 deg at tt. Speed-up capacitors in
the divider ratio removed the pole, and the worst margin rose to 66.7 deg.

**A missing crossing stopped the testbench at ss_cold.** The first version ran
the measure on the {vdd} loops and skipped only their result. The measure
failed in dropout and the run gave no figure. The measure now runs only when
{vdd} is at least 3.2 V.

Not run
-------

No load-step or start-up transient of the regulator alone was run. The
margins use a resistive model of the driver load, not the switching pump.
