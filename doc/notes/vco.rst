VCO
===

Design
------

The VCO is a four-stage differential ring with the inputs of the first stage crossed. ictl is the input: two diode-connected nfet_g5v0d10v5 units (w=4 l=2) to vss. Every stage tail and the replica bias use one such unit, so each tail carries about half of the input current. Each delay stage is an NMOS pair (w=4 l=0.5) with a symmetric load on each side: a diode-connected pfet_g5v0d10v5 (w=16 l=0.9) beside an equal device whose gate is at vbp. The replica, two of the same PMOS as diodes on one tail unit, sets vbp so that the output swings from VDDA down to vbp. The diode gates of the loads are most of the node capacitance and set the frequency.

A res_xhigh_po leak (w=0.35 l=300, 2.2 MOhm) from ictl to vss takes about 0.4 uA from the input. This pulls the frequency at 2 uA down by about 15 % while it changes the frequency at 27 uA by less than 2 %, which is what lets f at 2 uA stay below 4 MHz at ff_hot while f at 27 uA reaches 35 MHz at ss_cold.

The restorer takes the last stage. Two PMOS (w=8 l=0.5) compare the two outputs as currents. One drives an NMOS diode that is mirrored 1:1 onto the other's drain, so the node pulls up or down with equal strength and switches near the crossing of the two outputs. A small NMOS bleed (w=0.42 l=4, about 1/20 of a tail) on the mirror diode turns the pull-down off within a period at low current. Two inverters (1/0.5 and 2/0.5, then 3/0.5 and 6/0.5) give clk from 0 to VDDA with edges near 1 ns into the pump input.

A balanced ring has a DC solution with both sides of every stage equal. A simulator that starts there, or an integrator that damps the growing mode while its time step is long, can hold the ring still: with the controller and the DAC built 1.7 times larger, the top testbench held it at tt, ss_cold and ff_hot, and under Gear the power-up testbench never started the ring of the first design (gmctrl and top notes). So the ring has a defined start. The bias block's ``run`` flag (VDDA domain, from an inverter of its own beside the one that drives the ready logic) is low until VDDA and the reference current are up. While ``run`` is low, an inverter (1/0.5 and 1/0.5) raises ``hold``, an NMOS (w=8 l=0.5, twice an input device, its gate above either input) takes stage 1's tail into s1n, and a PMOS (w=1 l=0.5) pulls s1p to VDDA. The ring is then open, every stage sits switched one way, and the circuit has one DC solution. Stage 4 then asks stage 1 for the opposite state, so when ``run`` rises stage 1 switches at full swing and the ring starts from there. An off NMOS and an off PMOS of the same sizes sit on the other side of stage 1, so that both sides carry the same load.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - vdda
     - 3.0 to 3.6 V supply
   * - ictl
     - control current input, NMOS diode to vss (0.76 to 1.20 V over 2 to 27 uA)
   * - run
     - start hold, VDDA level: low holds the ring in one state, high lets it run (the bias block's ``run``)
   * - clk
     - pump clock, 0 to VDDA square wave
   * - vss
     - ground

Results
-------

Figures from the vcocurve testbench (schematic, ``signoff sim signoff/oriva.toml vcocurve --corner C``, one run at each corner with the start hold of the design above). VDDA ramps from 0 V in 1 us through 10 Ohm, ``run`` releases the ring at 1.2 us, and ictl is fed by a current source behind 100 MOhm. clk drives a 50 fF MIM capacitor (standing in for the pump's clock input) and a 20 fF wire load estimate. Each frequency is taken over ten periods that start 2 us after power-up, so every figure also shows a start from rest. The hold's devices on stage 1 lowered every frequency by 1.3 to 1.6 % against the ring without them (3.07, 10.65, 24.12 and 42.14 MHz at tt before).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - f at 2 uA (MHz)
     - 3.02
     - 2.61
     - 3.65
   * - f at 6.5 uA (MHz)
     - 10.50
     - 9.18
     - 12.38
   * - f at 15 uA (MHz)
     - 23.78
     - 20.98
     - 27.61
   * - f at 27 uA (MHz)
     - 41.57
     - 36.94
     - 47.77
   * - Slope at 6.5 uA (MHz/uA)
     - 1.613
     - 1.424
     - 1.866
   * - Duty cycle at 6.5 uA (%)
     - 51.9
     - 51.9
     - 51.8
   * - Supply current at 6.5 uA (uA)
     - 24.2
     - 20.8
     - 30.0
   * - Supply current at 27 uA (uA)
     - 89.1
     - 84.1
     - 97.5
   * - ictl at 2 uA (V)
     - 0.851
     - 0.932
     - 0.755
   * - ictl at 6.5 uA (V)
     - 0.953
     - 1.021
     - 0.874
   * - ictl at 27 uA (V)
     - 1.156
     - 1.198
     - 1.107
   * - Restorer node above VDDA at 27 uA (V)
     - 0.20
     - 0.20
     - 0.18

The slope is taken between 6 and 7 uA. The supply current does not include the control current itself. The frequency rises monotonically over the four points at every corner.

Start-up
~~~~~~~~

Testbench ``vcostart`` (row ``vco_start``, schematic): the bias block, the controller, the DAC and the VCO as the top level wires them, with the driver regulator and the comparator as the loads of their bias outputs. VDDA and VDD18 ramp from 1 us to 11 us through 1 Ohm, as in the power-up testbench. The divider tap is held at 0 V, so the controller sits at its top current, and the DAC at full scale (code 31 with the round cell on). The same power-up runs under the undamped trapezoidal rule (``xmu`` 0.5), the damped trapezoid of the top testbenches (``xmu`` 0.35) and Gear, each with the 5 ns print step and the time step left to the integrator. ``start_us`` is the time from the rise of ``run`` to the later of the third rise of clk through 90 % and its third fall through 10 % of VDDA, worst of the three methods; a run also needs five rises in its last 2 us. The figure is printed only when all three methods started the ring, so a ring that stays still leaves the row without a value. Runs: ``signoff sim signoff/oriva.toml vcostart -j 3`` on the final wiring (three ``topup`` runs sharing the machine).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - run rises (us)
     - 10.73
     - 12.09
     - 9.77
   * - start, trapezoidal rule (us)
     - 0.064
     - 0.067
     - 0.068
   * - start, damped trapezoid (us)
     - 0.058
     - 0.063
     - 0.154
   * - start, Gear (us)
     - 0.062
     - 0.065
     - 0.199
   * - start_us, worst (limit 10 us)
     - 0.064
     - 0.067
     - 0.199

At the five crossings (``signoff sim benches/crossings/crossings.toml vcostart -j 1``, which also ran the three corners again with the same figures) the worst of the three methods was 0.060 us (ss_cold_typ_rc), 0.057 us (ff_hot_low_vdd), 0.054 us (ss_hot_res_low), 0.052 us (ss_rc_low) and 0.070 us (ff_rc_high), with ``run`` rising between 10.29 and 11.73 us. These runs are outside CI and not yet in the crossings document.

The crossings were run on the first wiring of the hold, whose flag came from the inverter in the bias block that also drives the ready logic; the hold now has an inverter of its own of the same size. On the first wiring the three corners read 0.066, 0.070 and 0.215 us at worst.

The same bench with ``run`` tied to VDDA, so that nothing holds the ring (a copy of the tt run folder, run by ngspice), also had a full-swing clock under all three methods, its third rise and fall within 0.052 to 0.058 us after ``run`` rose (the bench does not record whether the ring already ran before ``run``). So this bench alone does not show the balanced-point hazard, which the power-up testbench showed under Gear (gmctrl and top notes); the power-up testbench under Gear with the hold is in the top note.

Failures and fixes
------------------

The first ring (PMOS loads w=1 l=2, pair w=4 l=0.5, no added capacitance) ran at 35.6 MHz at 6.5 uA and drew 99 uA. Its restorer node only swung from 0.34 V to 1.53 V, so the first inverter conducted all the time. The restorer was too slow for the ring and its mirror diode never turned off.

MIM capacitors of 25 fF on each ring node brought the frequency to 10 MHz, but the ring then reached only 30.6 MHz at 27 uA at ss_cold, and the MIM's own corner spread (about 17 % for a 3.4 um plate) made ff_hot too fast at 2 uA. The capacitors were removed, and the PMOS loads were made wide and short (w=16 l=0.9). Their gates now set the frequency, and the swing (VDDA - vbp, 1.0 V to 1.15 V at tt) grows little with current, so f is nearly proportional to the current.

With plain diode loads mirrored 1:1, the restorer left the mirror diode charged after the PMOS turned off, and at ff_hot and 2 uA clk did not reach VDDA (the restorer node stopped at 2.9 V). A short restorer PMOS that conducts near the crossing and a small bleed on the mirror diode fixed it.

With f nearly proportional to current, the ratio of f at 27 uA at ss_cold to f at 2 uA at ff_hot was still 8.5 against the 8.75 that the two limits need, so f at 2 uA at ff_hot read 4.21 MHz. The leak resistor on ictl fixed this.

The ring had no defined start: its balanced DC solution held it still in the top testbenches with a larger controller, and under Gear in the power-up testbench (gmctrl and top notes). The start hold above fixed it (Start-up).

The hold's flag was first the bias block's internal ``ok`` node brought out as a port. The loop and calibration snapshots name that node ``xdut.xbias.xcore.ok``, and as a port it became ``xdut.ok``; ngspice then stopped every snapshot run with ``.ic syntax error``. The flag now comes from an inverter of its own, so the node names of the snapshots stay valid.

With the bias block's ``run`` flag on the VCO in the testbenches that solve DC points (``trimstep``, the model's control deck) or linearise the loop (``noise``), the clean-clone CI of 98853a8 took longer on them (``trimstep`` runs took 141 s at the median against 36 s, up to 633 s; the model's runs 80 s against 53 s; ``noise`` 24 s against 6 s) and ``trimstep`` found false ones at ss_cold: 71.6 mV on sample 7 (39.7 mV before), 55.5 mV on sample 2, so the CI was stopped after 72 minutes. Which DC solution the false points took (for instance a bias state with ``run`` low, holding the ring) was not read from those runs, so the cause is not shown. In operation ``run`` is high, so these three benches now tie it to VDDA, which releases the hold: ``trimstep`` at ss_cold then read 38.06 mV nominal and 38.1 to 39.7 mV on samples 1 to 7 in 34 to 69 s a run, at ff_hot 40.62 mV nominal and 41.3 to 41.6 mV on samples 1 to 3, the model at tt 47 to 59 s a run with the same nominal trimmed error, 14.60 mV, and at ss_cold 6.99 mV nominal and codes 22 to 24 on samples 1 to 3 (``signoff sim signoff/oriva.toml trimstep --corner C --samples N -j 2`` and ``model noise --corner tt --samples 3 -j 2`` and ``model --corner ss_cold --samples 3 -j 2``, with three ``topup`` runs sharing the machine). The seeded figures differ from the earlier CI's (sample 1 at ss_cold 39.21 against 40.90 mV), since the hold's devices take their own mismatch draws and move the later devices' draws.

The first ``vcostart`` compared the method's name as a string in ``if``, which ngspice reads as a vector, and then kept the name in a variable called ``method``, which ``option method=`` overwrites; the first two runs then read the same start time to five digits. The bench now counts the runs by number and names them in another variable, and the three methods read different times.

Open points
-----------

The restorer node overshoots VDDA by up to 0.20 V, which forward-biases the PMOS drain junction, below the 0.4 V limit. The frequency curve was not run at the crossings (ff at 3.0 V, ss at 3.6 V), only the start-up (``vcostart``), and no mismatch run was made. With a seed's mismatch the ring is no longer exactly balanced, which helps a start, but the hold does not rely on it. The supply current grows with the control current, so the VCO draws about 90 uA when the loop runs at the top of its range.
