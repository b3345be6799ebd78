Driver rail regulator
=====================

Design
------

The regulator makes vdrv = min(VDDA - 50 mV, 3.1 V) for the pump drivers. A
pfet_g5v0d10v5 pass device (W 120 um, L 0.5 um) runs from VDDA. An NMOS-input
error amplifier compares vref with the divider tap. The feedback divider is 31
res_high_po units of 20 kOhm (w 0.5 um, l 29 um; 19 above the tap, 12 below),
so vdrv is 1.200 V times 31/12, and its 5 uA is the regulator's minimum load.
Speed-up capacitors of 1.0 pF and 1.58 pF across the two legs keep the same
ratio at high frequency. vdrv is decoupled by 100 pF (a cap_mim_m3_1 and a
cap_mim_m3_2 of 50 pF stacked in parallel).

Compensation is Miller with a nulling resistor: 3 pF of MIM from the pass
gate in series with Rz = 200 kOhm (two res_high_po units of 100 kOhm) to vdrv.
The load of the regulator runs from nothing to 250 uA: while the bias block's
``run`` flag is low the VCO is held, the pump's drivers are static and draw nA,
and as the clock starts the draw passes through every value up to the running
pump's 120 to 250 uA. The output pole gm_pass / 100 pF falls with that current.
Two things hold the margin at the light end. The divider's 5 uA keeps the pass
device conducting, so its pole does not collapse with no load, and the zero at
1 / (Rz Cc), near 270 kHz, lifts the phase where the light-load loop crosses
unity (near 250 kHz). Rz is above 1 / gm_pass at every load, so the zero stays
in the left half plane. At heavy load the zero makes the loop close to first
order and the crossover rises to 3 to 5 MHz.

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

The drvreg testbench opens the loop between vdrv and vsense with 1 MH and 1 F,
so the operating point is kept. It places the regulator at 3.3 V, at 3.6 V and
at the corner's supply, each with no load (the pump's clock held) and with
10, 50, 150 and 250 uA of driver load (a resistor to that current at 3.1 V),
and 5 pF for the bottom plates seen through the on drivers in every case. The
margin is read at the first unity-gain crossing. A loop whose gain does not
cross unity, or comes back to unity above 1.05 times its first crossing, leaves
the figure unprinted. The loops at the corner's supply count only when it is
at least 3.2 V. ``drvreg_stability`` reads the worst of all the loops, and the
own row ``drvreg_light_load_stability`` the worst with at most 50 uA.

Runs: ``signoff sim signoff/oriva.toml drvreg --corner C`` at tt, ss_cold and
ff_hot, on the schematic of this design.

=============================  ========  =========  ========
Figure (drvreg)                tt        ss_cold    ff_hot
=============================  ========  =========  ========
Worst phase margin             70.1 deg  69.6 deg   65.3 deg
Worst, no load to 50 uA        70.1 deg  74.8 deg   65.3 deg
Margin 3.3 V, no load          70.3 deg  74.9 deg   65.7 deg
Margin 3.3 V, 10 uA            97.2 deg  97.9 deg   93.1 deg
Margin 3.3 V, 50 uA            111.3 deg 98.3 deg   120.2 deg
Margin 3.3 V, 150 uA           107.1 deg 86.0 deg   135.6 deg
Margin 3.3 V, 250 uA           112.0 deg 84.5 deg   138.8 deg
Margin 3.6 V, no load          70.1 deg  74.8 deg   65.3 deg
Margin 3.6 V, 10 uA            95.9 deg  96.4 deg   92.1 deg
Margin 3.6 V, 50 uA            104.6 deg 93.5 deg   114.0 deg
Margin 3.6 V, 150 uA           91.4 deg  76.6 deg   111.4 deg
Margin 3.6 V, 250 uA           84.0 deg  69.6 deg   105.2 deg
Crossover 3.6 V, no load       273 kHz   291 kHz    266 kHz
Crossover 3.6 V, 250 uA        4.54 MHz  5.17 MHz   3.58 MHz
vdrv at {vdd}, no load         3.104 V   3.000 V    3.106 V
vdrv at {vdd}, 150 uA          3.101 V   2.991 V    3.102 V
vdrv at {vdd}, 250 uA          3.100 V   2.985 V    3.101 V
Quiescent current, 150 uA      9.45 uA   8.62 uA    10.70 uA
=============================  ========  =========  ========

The loops at the corner's supply repeat the 3.3 V loops at tt and the 3.6 V
loops at ff_hot. At ss_cold they are in dropout and are left out, as intended.
The quiescent current includes the divider's 5 uA.

The drvregstep testbench closes the regulator at the corner's supply, or at
3.3 V where that supply is lower, and steps a current load with 10 ns edges:
5 to 25 uA and back, as the clock starts, and none to 150 uA and back. Each
step prints the first excursion of vdrv and the rebound, the largest swing
past the step's final level on the other side, as a share of the excursion.
Runs: ``signoff sim signoff/oriva.toml drvregstep --corner C``.

================================  ==============  ==============  ==============
Step (drvregstep)                 tt, 3.3 V       ss_cold, 3.3 V  ff_hot, 3.6 V
================================  ==============  ==============  ==============
5 to 25 uA: dip, rebound          23.1 mV, 0.0 %  18.9 mV, 0.0 %  26.6 mV, 0.0 %
25 to 5 uA: rise, rebound         21.0 mV, 0.0 %  17.2 mV, 0.0 %  24.0 mV, 0.1 %
none to 150 uA: dip, rebound      101.4 mV, 0.0 % 85.5 mV, 0.0 %  113.8 mV, 0.0 %
150 uA to none: rise, rebound     75.4 mV, 15.8 % 62.4 mV, 11.0 % 83.8 mV, 19.7 %
================================  ==============  ==============  ==============

One run outside the testbenches, with the earlier regulator, drove the real
pump at 10.5 MHz (tt). vdrv averaged 3.101 V and moved between 3.090 V and
3.121 V with each plate edge.

Failures and fixes
------------------

**The divider made a pole near 1 MHz.** The substrate capacitance of the first
divider's 31 res_high_po units of 100 kOhm, against 3.1 MOhm, rolled off the
tap just above the crossover. The phase margin was 30 deg to 44 deg at tt.
Speed-up capacitors in the divider ratio removed the pole, and the worst margin
rose to 66.7 deg. With the present 20 kOhm units they still count: the
heaviest loop at ss_cold (3.6 V, 250 uA) has 71 deg with them and 58 deg
without.

**A missing crossing stopped the testbench at ss_cold.** The first version ran
the measure on the {vdd} loops and skipped only their result. The measure
failed in dropout and the run gave no figure. The measure now runs only when
{vdd} is at least 3.2 V.

**The margin collapsed at light load.** The first regulator had 1 pF of Miller
capacitance straight to vdrv and a 3.1 MOhm divider (1 uA). The testbench then
loaded every loop with 150 uA or 250 uA and read 66.5 to 66.7 deg. With no
load the pass device carried only the divider's 1 uA, its pole gm_pass /
100 pF fell to some tens of kHz, far below the loop's gain-bandwidth of about
1.5 MHz, and the loop crossed unity near 180 kHz with 8.6, 9.4 and 11.0 deg
of margin at ss_cold, tt and ff_hot (the testbench above, commit 2ef5a76). At
10 uA it had 28 to 30 deg, and it reached 45 deg only between 20 and 50 uA. The
same regulator in the drvregstep testbench (its deck on the block of 2ef5a76,
run with ngspice outside signoff) rebounded by 23.0, 23.3 and 25.4 % after the
step from 5 to 25 uA and by 61 to 62 % after the step back, at tt, ss_cold and
ff_hot. Variants run with ngspice outside the testbenches, on the testbench's
loops from no load to 250 uA at 3.3 V and 3.6 V and the three corners (worst
margin): Miller capacitance 3 pF alone, 10.7 deg; 3 pF and a 10 uA current
sink on vdrv, 44.8 deg; 3 pF, 200 kOhm in series and 1 uA, 32.3 deg; the same
with a resistor for 3 uA more (4 uA in all), 60.3 deg, and for 4 uA more
(5 uA in all), 65.9 deg. This design carries the 5 uA in the divider itself and
reads 65.2 deg. The nulling
resistor alone lifts the light-load margin by about 20 deg and the minimum
load does the rest. A larger minimum load would cost supply current for
nothing once the pump runs, so it is 5 uA, and it is the divider's own
current rather than another branch.

**The held output wandered at ff_hot.** In the clean-clone CI of 2c218c9 the
drift testbench's run at ff_hot's process and supply, calibrated at -20 C and
held at 85 C, was void: VOUT moved by 2.48 mV between its last two 5 us
windows, against that testbench's 2 mV settling check (loop note). The same
deck, run for 40 us with ngspice and the sign-off's settings on a copy of the
CI run folder, showed VOUT wandering between 7.9901 and 7.9941 V with a period
near 25 us, while vdrv's 2 us averages stayed within 3.097 to 3.099 V. With
the regulator of 2ef5a76 put back into that deck, VOUT settled within about
1 mV of 7.992 V. At reltol 5e-4 instead of the testbench's 1e-3 the same deck
with this regulator fell from 7.9934 V to 7.9894 V within 6 us and then stayed
within 7.9889 to 7.9896 V to 40 us. With the interface filters of the
comparator note added to the circuit, the run held at 85 C met the check and
the one held at -20 C moved by 2.25 mV and was void (``signoff sim`` at 5 ns
steps), so the wander is the integration's, not the circuit's. Fix: the drift
testbench caps its step at 1 ns, and every run tried at 2 ns and 1 ns met
the check (loop note, step study).

Not run
-------

No start-up transient of the regulator alone was run; the power-up testbench
(``topup``) starts it with the whole circuit. The margins use a resistive model
of the driver load, not the switching pump. The regulator is not drawn, so no
margin includes layout parasitics, and no mismatch run was made.
