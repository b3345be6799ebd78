Design review
=============

The plan was reviewed before design by reviewers who had no part in it, from the requirements and the plan alone. A second review of the plan followed with five more cases (R1 to R5). Each finding below gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. The status column says whether that run exists now and what it showed. Figures name the run that made them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - DR1
     - An always-on half-LSB current shifts trials and result alike, so the error stays between -1 LSB and 0 and the worst of 20 seeds reached 116 mV.
     - serious
     - The round cell is switched on by DONE, after the search.
     - Logic bench sweeping the untrimmed offset over one LSB, and the model's 20-seed histogram. The model's test sweeps the comparator offset over one LSB in 20 steps and the error stays within half an LSB of the search's aim (``tests/test_model.py``). Over 20 seeds the error after calibration is -32.8 to +30.5 mV at tt, -20.1 to +28.3 mV at ss_cold and -35.7 to +19.7 mV at ff_hot (``signoff sim signoff/oriva.toml model --corner C --samples 20``, model note). The logic bench sweep was not checked here.
   * - DR2
     - The res_xhigh_po substrate coefficient shifts the ratio to 0.15028, 15 mV at VOUT that the trim cannot remove.
     - serious
     - Ratio designed at 8 V with the coefficient included.
     - ``divratio`` bench at 8 V. Run: ratio 0.15000 at 8.0 V at tt, ss_cold and ff_hot (``divratio``), with a sigma of 0.175 % over 10 mismatch samples at tt.
   * - DR3
     - Pump diodes and bulk switches saw 5.82 V gate to source at 3.6 V.
     - serious
     - Drivers on vdrv = min(VDDA - 50 mV, 3.1 V) from the new drvreg block.
     - ``top`` ratings row at every corner, ``drvreg`` stability row. Run: the ratings row reads 101.3 %, 94.9 % and 107.6 % at tt, ss_cold and ff_hot (``top``), missed at tt and ff_hot on the interface buffer behind the comparator (pending). The pump devices stay below 4.3 V. ``drvreg`` phase margin at least 65.3 deg at every corner, from no load to 250 uA.
   * - DR4
     - The top pump node puts its n-well near 11 V, above a 10.5 V limit with no basis in the kit.
     - serious
     - Well limit taken from the kit's 10V/16V PMOS (16 V).
     - ``top`` prints ``well_max_v`` at every corner. Run: at most 11.36 V at ff_hot against 16 V (``top``, all corners).
   * - DR5
     - The stage-4 capacitor had no margin on its 5.0 V rating during start-up.
     - serious
     - Single MIM in stages 1 to 3, stacked pairs from stage 4.
     - ``top`` prints ``cap_plates_max_v`` at every corner. Run: at most 4.58 V at ff_hot (``top``, all corners), including start-up.
   * - DR6
     - With a constant-gm DAC unit the trim step grew 1.6 to 1.9 times over temperature and reached 48 to 67 mV at ff_hot.
     - serious
     - Degenerated controller and a VREF/R_u DAC unit, so the step is a resistor ratio.
     - ``trimstep`` at every corner. Run: 40.3, 38.3 and 43.1 mV at tt, ss_cold and ff_hot (``trimstep``). The crossings were not run.
   * - DR7
     - The trim range was centred wrongly and nearly ran out at ss_cold.
     - serious
     - Offset current recentred, budget with VCO, bias and offset spreads.
     - Model's final code at every corner and seed, own row ``trim_code_range`` (2 to 29), ``top`` prints ``final_code``. Model: codes 9 to 12, 21 to 24 and 4 to 7 at tt, ss_cold and ff_hot over 20 seeds (``signoff sim signoff/oriva.toml model --corner C --samples 20``). On transistors the ``top`` runs end on 11, 28 and 6.
   * - DR8
     - The loop table understated crossover, and ff_hot overshoot had no margin against Kcv.
     - serious
     - 0.2 pF feed-forward capacitor across the upper divider leg, Kcv designed for +/-30 %.
     - ``step`` at ff_hot, and a model sweep of Kcv (pending). Run: overshoot 1.9 % and 2.5 % at tt and ff_hot, 28.6 % at ss_cold (``step``, 60 us a level), where VOUT wanders by about 10 mV at a fixed code (pending). The Kcv sweep waits for the model.
   * - DR9
     - Calibration did not survive either power-up order.
     - serious
     - SAR held in reset until the VDDA-domain ready flag, level shifters that turn every DAC cell off without VDD18.
     - ``make power-order`` runs ``top`` with VDDA and VDD18 200 us late at tt and ff_hot. Run at tt (``make power-order`` settings, before the 20 fF loads on the comparator and ready nets were added): with VDDA 200 us late the code is 9 as in the normal order, VOUT 8.0026 V and the stress 100.6 % on the same buffer as above; with VDD18 200 us late the code is 9, VOUT 8.0025 V and the stress 99.5 %. The runs at ff_hot were not run (pending).
   * - DR10
     - Comparator kickback on the 510 kOhm vfb node erred by at least 67 mV at VOUT.
     - serious
     - Preamplifier ahead of the latch.
     - ``compoffset`` through 510 kOhm and 10 kOhm, both polarities. Run: offset sigma 1.15 mV over 20 samples at tt, 1.14 and 1.51 mV over 10 samples at ss_cold and ff_hot, kickback on vfb at most 0.05 mV (``compoffset``).
   * - DR11
     - VDD18 at 1.95 V left the 1.8 V devices at their rating.
     - serious
     - VDD18 specified as 1.71 to 1.89 V, ff_hot at 1.89 V.
     - ``top`` ratings row at ff_hot. Run: 107.6 % at ff_hot, on the sky130_fd_sc_hd__buf_2 behind the comparator (pending). The comparator itself stays at 1.94 V in its own mismatch runs.
   * - DR12
     - The top bench could take 6 to 30 minutes a corner.
     - serious
     - Timed on a 20 us slice first, held under 12 minutes a corner.
     - CPU time of each ``top`` corner, in the results. Missed: 23 to 26 minutes a corner with the search waits shortened to 40 and 12 cycles (pending).
   * - DR13
     - A nine-stage Dickson needs 10 diodes.
     - minor
     - 10 diodes and 10 wells.
     - ``blocks/pump.spice``. Built: 10 diodes, each in its own well.
   * - DR14
     - Light load loses regulation below about 5.5 uA at ff_hot.
     - minor
     - f_min below 4 MHz, lowest load stated in the datasheet.
     - ``make load-sweep`` (Load sweep document, loop note). Run: regulated down to 9, 10 and 8 uA at tt, ss_cold and ff_hot on the extracted pump. The output band, not the clock floor, ends regulation: VOUT rises by 45 to 129 mV per uA below 10 uA, and the clock still runs evenly at no load. The datasheet is not written yet (pending).
   * - DR15
     - Floating middle plates make the operating point singular.
     - minor
     - Benches first used the simulator's shunt option (``rshunt``). Every middle plate now has a tie of kit resistors (L4, P4), and the shunt is removed.
     - Every bench starts without a singular matrix. Run: every testbench of ``signoff/oriva.toml`` at tt without the shunt, none singular (loop note).
   * - DR16
     - 0.2 % of ratio is 16 mV at VOUT, not 14.
     - minor
     - Budget corrected.
     - The model takes each seed's ratio from the divider itself instead of a budget line: sigma 0.16 % over 20 seeds, 13 mV at VOUT (model note).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - The middle plates of the stacked MIM pairs have no DC path, so leakage sets the split in continuous use and one half of C_f can exceed 5.0 V.
     - serious
     - The filter ties the middle plates of C_o and C_f through 2 MOhm to a 16 MOhm string of their own from VOUT. A first try tied them to the feedback divider, which shifted VOUT by more than 100 mV during calibration (see the loop note). The stacked pump capacitors are tied as in L4.
     - Own row ``filter_plate_split`` (``filterac``): at most 4.42 V across any half at every corner. The pump pairs are covered under L4.
   * - R2
     - The trim range runs out at slow and cold with low MIM capacitance and a slow VCO.
     - serious
     - Not fixed. The range is to be recomputed in the model at each crossing with Kcv at +/-30 % and the MIM both ways.
     - Confirmed by the model (Trim range document, ``make trim-range``), still open (pending). At ss_rc_low (ss, 3.0 V, -20 C, low resistors and MIM) the search ends on code 31 without mismatch, 19 of 20 seeds end above 29, and with the VCO 20 % slow up to code 43.3 would be needed and the output stays up to 157 mV low. At ss_cold (high MIM) every case ends between 17 and 29. The pump there needs a clock near 29 MHz (model note). Gm and every DAC cell 1.7 times larger with no offset cells fitted every case of the model, but with that controller the VCO never started in the top testbench, so the controller and the DAC were not changed (gmctrl note).
   * - R3
     - Calibration can finish and freeze while VDDA is still ramping, if RST_N is tied high.
     - serious
     - The ready flag also requires VDDA above about 2.9 V, and RST_N must stay low until VDDA and VREF have settled.
     - Own row ``ready_supply_threshold`` (``bias``, slow ramp): ready rises at 2.92 to 2.93 V of VDDA at every corner. The README states that RST_N must stay low until VDDA and VREF have settled.
   * - R4
     - No configuration runs DRC and LVS on the drawn pump.
     - serious
     - A configuration of kind analog for the pump, with the planted layout fault in it.
     - ``signoff/pump.toml``, kind analog, with the planted fault ``well_tied_upstream`` (every diode's well tied to its upstream node), caught by LVS. Run: SIGNOFF PASS, DRC clean, LVS match, ``pumpstress`` at most 83.4 % of the ratings (``signoff run signoff/pump.toml``).
   * - R5
     - The drvreg phase margin has no unity-gain crossing at ss_cold, where the pass device is fully on.
     - serious
     - The ``drvreg`` bench measures the margin at every supply where the loop regulates (3.3 V, 3.6 V and the corner's own when at least 3.2 V) and fails when a crossing is missing.
     - Run: worst margin 65.3 deg from no load to 250 uA (``drvreg``), with the locked ``drvreg_stability`` row.

Review of the first circuit and of the plan for corners, mismatch and the pump layout
------------------------------------------------------------------------------------

The first circuit was reviewed once it ran as a whole (L1 to L7), and the plan for its corners, mismatch runs and pump layout was reviewed before that work (P1 to P5).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - L1
     - The loop benches ran at reltol 3e-3 with device bypass, and at ss_cold VOUT wandered by tens of millivolts within one reference level.
     - serious
     - Every loop bench runs without bypass, at a tolerance chosen by halving it once: step at 5e-4, ripple at 2e-4, headroom at 2e-3. Each stops with an error when VOUT leaves 7 to 9 V, so a runaway gives no figure.
     - Tolerance study in the loop note (``step``, ``ripple``, ``headroom`` at ss_cold, two tolerances each). Run: overshoot 9.3 % at ss_cold on the extracted pump (``signoff sim signoff/oriva.toml step --corner ss_cold`` at 1e-3); on the pump before its ties 1.31 % at ss_cold (5e-4), 5.27 % at tt and 2.04 % at ff_hot (loop note). From the settled snapshot at ss_cold, 5e-4 read 0.33 % and the halved 2.5e-4 read 0.72 %, 0.4 % of the step apart (loop note).
   * - L2
     - The loop benches ran at code 12 at every corner, while calibration picks other codes, so at ss_cold the loop sat about 120 mV below 8 V.
     - serious
     - The loop fixture takes the code that the top run's search ends on at tt (11) and ff_hot (6, 3.6 V), and at ss_cold (3.0 V) code 24, the code nearest 8.00 V in the fixture (8.006 V). Each level of ``step`` lasts 40 us at ss_cold and 25 us at tt and ff_hot, from a settled snapshot.
     - ``step`` at the three corners on the extracted pump: levels 7.998 V (tt, code 11), 8.006 V (ss_cold, code 24) and 7.987 V (ff_hot, code 6) (loop note). Undamped, the top testbench's search at ss_cold ended on code 28 at 8.071 V, because its 40-cycle start wait leaves the output rising through the first trials; with the product's waits the same deck ends on code 24 (1.9 mV), and the damped top testbench of the clean-clone CI run of commit 9b82236 ends on 24 (1.5 mV), so the ss_cold benches run the calibrated code (top note).
   * - L3
     - The interface buffer behind the comparator exceeded its rating (107.6 % at ff_hot), because the kit's cell netlist has no junction areas.
     - serious
     - The interface buffers are simulated from the kit's layout, extracted (``parasitics = "c"``). A slower comparator output inverter was tried and not kept.
     - ``top`` ratings row. Not met: 101.8 % at tt and 107.2 % at ff_hot on the extracted pump with its node ties. The overshoot is trapezoidal ringing at the top testbench's 5e-3; the cmpstress testbench reads 94.3 %, 89.9 % and 99.1 % at 1e-3 (comparator note). Gear integration at 5e-3 stopped the clock. The top testbench now runs with the trapezoidal rule damped (``xmu`` 0.35), and the row is met: 94.3 %, 90.7 % and 99.2 % in the clean-clone CI run of commit 9b82236 (top note). At ``xmu`` 0.3 the clock never started at ff_hot.
   * - L4
     - The middle plates of the stacked pump capacitors had no DC path, and the global simulator shunt hid it (7.9 V across one half in the loop fixture).
     - serious
     - Each middle plate is tied through 790 kOhm of res_high_po to a lower pump node of its own phase near its share (m4 and m6 to n2, m5 and m7 to n3, m8 to n4, m9 to both n3 and n5). The first ties, a res_xhigh_po string from vpump, held a false solution of that model and are gone (pump note). The global shunt is removed from both configurations, and every bench starts each plate at its tie node.
     - Every bench of ``signoff/oriva.toml`` runs without the shunt, and no loop run on the new ties left 7 to 9 V: ``top``, ``step``, ``ripple`` at three corners and ``headroom`` at ss_cold (top and loop notes). ``pumpstress`` at tt: 83.7 % of the ratings. The ties relax with about 6 us, far shorter than the filter's 240 us; a run that starts the plates off their ties was not made, and the loop testbenches now start every plate from the settled snapshot (loop note).
   * - L5
     - The top bench took 23 to 26 minutes a corner.
     - serious
     - Only the nodes that the figures and the stress measures read are saved. Five other changes were tried and rejected (top note).
     - CPU time of each ``top`` corner on the extracted pump, damped: 25.5 min (tt), 32 min (ss_cold), 26 min (ff_hot). Not met (pending). The clean-clone CI run of commit 9b82236 took 60 min 43 s, and that of a3a3780 65 min 49 s with the top testbench at ss_cold at 52 min of wall time (pending), with the pumpstress clocks on one edge grid, the model's pump runs split by clock and step at 1e-3 at tt and ff_hot (pump, model and loop notes). The loop testbenches now start from a settled snapshot of every node (``make loop-snapshot``), which cut ``step`` from 180 us to 60 us (tt, ff_hot) and 90 us (ss_cold), ``ripple`` from 34 us to 8 us and ``headroom`` from 35 us to 13 us (loop note).
   * - L6
     - Forward junction bias was reported over the whole run only.
     - minor
     - The stress judge prints ``forward_startup_mv`` and ``forward_settled_mv`` (last 20 us), and an own row holds the settled figure to 400 mV.
     - Own row ``forward_settled``, read in ``ripple`` (the whole circuit settled at the calibrated code, 0.5 ns maximum step): 261.0, 263.3 and 252.9 mV at tt, ss_cold and ff_hot, converged against a halved step and tolerance. The top testbench's 5 ns steps read 0.33 to 0.52 V on the drivers' stack nodes, a step across the clock edge that a 0.2 ns step removes (pump note).
   * - L7
     - The power-order runs were made at tt only.
     - serious
     - None needed at ff_hot so far.
     - ``make power-order`` runs at ff_hot on the node-tied pump (``signoff sim signoff/oriva.toml top --corner ff_hot --at vdda_delay=200u --at tend=350u``, and the same with ``vdd18_delay``): code 6 in both, 10.3 mV and 10.1 mV from 8.00 V, calibration done, no strobe or code change after DONE. At tt: code 11 in both, 3.1 mV (late VDDA) and 4.7 mV (late VDD18) from 8.00 V, with the same checks met.
   * - P1
     - Stress measures planned from the schematic name nets that the extracted pump lacks, and ngspice keeps the previous device's values.
     - serious
     - The plan is made from the netlists that each bench simulates (the extracted pump and the extracted interface buffer), and the measure vectors are dropped after each device, so a missing node leaves a garbled line that the judge refuses.
     - ``test_missing_node_fails`` in ``tests/test_stress.py`` plans from a stack and simulates a renamed copy of it, and must fail. Passes in ``make test``.
   * - P2
     - The kit's MIM generator clamps a plate to 30 um a side, so the 31.5 um halves would have been drawn 4.8 % small.
     - serious
     - Each 2 pF half of stages 4 to 9 is two plates in parallel, 22.4 um below and 22.0 um above (the stacking rules need the upper plate smaller), the same in schematic and layout.
     - LVS of the drawn pump (``signoff run signoff/pump.toml``). Match, area 59,461 um2 (pump note).
   * - P3
     - The end-well couplers rested on a 20 fF well estimate, and the extracted well could move diode 1 past 0.4 V of forward bias.
     - serious
     - On the extracted pump the couplers are 9.5 fF and 11 fF and the first n-well is drawn 50 um2 larger.
     - ``pumpstress`` at the three corners: diodes 1 and 10 at most 0.264 V settled and 0.279 V at 4 MHz, both edges (pump note).
   * - P4
     - The divider's feed-forward pair had a floating middle plate.
     - serious
     - ``cmid`` is tied through 2 MOhm to u17 of the upper leg.
     - ``divratio`` at the three corners: 0.15001 at 8 V, cmid at 4.61 V (divider note).
   * - P5
     - The trim step had about 1 mV of margin at 20 seeds at ff_hot.
     - serious
     - The DAC unit is 4 um by 16 um (four times the area) and the DAC bias sink is 0.95 of a unit, so the nominal step fell from 43.1 to 40.6 mV at ff_hot.
     - ``trim_step`` at 20 seeds: at most 39.4, 43.0 and 34.1 mV at tt, ss_cold and ff_hot with the DAC reference from the Vbe / R loop, whose current and step grow at the cold end (clean-clone CI of 892def2). At the five crossings at most 42.98 mV (ss_cold_typ_rc, Crossings document).

Review of the calibrated circuit
--------------------------------

The calibrated circuit was reviewed from its netlists, its notes and a clean-clone CI run on another machine (V1 to V8), and the plan was reviewed again for faults between its parts (Q1 to Q5). This table holds the items that have been worked on; V6, V7, Q1, Q2, Q4 and Q5 come with the next issues, V2 is built in its first part, the defined start, V8 for temperature, V9 for the driver regulator at light load and V10 for the logic's edges into the interface buffers.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - V1
     - On a fresh machine ``.ci/run`` failed: with the default Python first on PATH matplotlib was missing, and with ``/usr/local/bin:/usr/bin:/bin`` the system Python 3.13 refused ``pip install``.
     - serious
     - ``.ci/run`` and every make target that runs Python build ``build/venv`` with the packages of ``requirements.txt`` (pytest, numpy, scipy, matplotlib and their dependencies, pinned), check each import and put the environment first on PATH, so the sign-off's command benches use it too. ``.ci/run`` checks PDK_ROOT and installs make and the venv module where they are missing.
     - A clean clone of 1fadde1 with HOME empty: under the default PATH, ``make venv``, ``make build`` and ``make test`` passed (120 tests, 1 min 2 s); under ``/usr/local/bin:/usr/bin:/bin`` the whole ``.ci/run`` passed: it built the environment from the system Python 3.13, ran the 120 tests and both sign-offs, and exited 0 after 91 min (SIGNOFF OPEN for oriva with only pending rows open, SIGNOFF PASS for pump).
   * - V2
     - The VCO ring has a balanced DC solution. With the controller and the DAC 1.7 times larger the top testbench held it there at tt, ss_cold and ff_hot, and under Gear the power-up testbench never started the ring of the first design, so start-up waited on numerical asymmetry and the loop gain was held down.
     - serious
     - Defined start (VCO note): the bias block drives a new VDDA-domain output ``run``, high once VDDA and the reference current are up, into the VCO's new ``run`` input. While it is low, stage 1's tail is steered into one side and the other side is pulled to VDDA, so the ring is open with every stage switched; on release stage 1 switches at full swing. Dummies keep both sides loaded alike; the frequencies fell by 1.3 to 1.6 %.
     - New testbench ``vcostart`` and the locked row ``vco_start``: from the rise of ``run`` to full swing, worst of the undamped and damped trapezoid and Gear, 0.064, 0.067 and 0.199 us at tt, ss_cold and ff_hot, and 0.052 to 0.070 us at the five crossings (limit 10 us; runs of ``signoff sim`` outside CI, VCO note). With the hold tied off the same bench also started the ring, so the hazard itself is shown only in the power-up testbench (top note). Open: the loop gain with the larger controller and DAC (the second part of V2).
   * - V3
     - The top bench decided its calibration on an output still rising from power-up (40 and 12 cycle waits), so its code moved with the integrator's damping (code 28 and 71.1 mV undamped, code 24 and 1.5 mV damped, at ss_cold).
     - serious
     - The bench is split (top note): ``topup`` runs power-up through the product's 128-cycle start wait and shows the output settled at its end (own row ``start_settled``, at most 10 mV); ``top`` calibrates from the settled reset code with a 4-cycle start wait and the product's 32-cycle bit wait, and prints the worst distance from the settled value at a strobe (own row ``decision_settled``, at most 10 mV). The waits have one source, the RTL's parameters.
     - ``top`` and ``topup`` at every corner in CI, both at reltol 1e-3, chosen because 2e-3 moved the code at ss_cold (25 against 24) and the ratings by 2.1 to 2.5 points (top note, tolerance study). Whole ``top`` runs at 5e-4 (ngspice on copies of the CI run folders, top note): the code held at tt (11) and ff_hot (6) with the error moving by 6.7 and 5.3 mV and the ratings by 2.32 and 0.17 points, but at ss_cold it moved from 24 to 25 (errors 9.10 and 4.48 mV), with the bit-3 trial 10.21 mV from its end value at its strobe; not met. ``top`` under Gear did not finish in 84 CPU-minutes and was stopped. With the VCO's start hold (V2) a 20 us slice of ``topup`` under Gear at tt starts the ring at 10.735 us; the whole power-up under Gear is still to be run. In the clean-clone CI of 1fadde1: codes 11, 24 and 6, errors 7.3, 9.1 and 7.0 mV, the start settled within 1.5, 1.0 and 0.7 mV and every decision within 0.8, 9.6 and 0.6 mV (tt, ss_cold, ff_hot); at ss_cold the bit-3 trial was still settling, 0.4 mV inside the row. Undamped (``--at xmu_run=0.5``): the same codes, errors moved by 2.1 to 6.3 mV, but the ratings by 2.8 to 8.4 points (kit buffer ringing) and the ss_cold settling to 22.4 mV, so the ratings and settling figures are not yet shown to hold under another integrator (top note, Results). With the VCO's start hold the calibration snapshot was made again (loop note), and a 190 us power-up run at ss_cold measured the settled output's wander at up to 1.35 mV in 8 us, above the settling figure's 1 mV bound, which stays (top note, settling measure). In the clean-clone CI of d5de601: codes 11, 25 and 6, errors 1.13, 3.43 and 12.64 mV, the start settled within 0.21, 1.01 and 1.13 mV and every decision within 1.10, 6.42 and 0.77 mV (tt, ss_cold, ff_hot); from the stale snapshot the CI of 53bf52b had read 12.60 mV at ss_cold. The code's and the ratings' independence of the integrator is still open.
   * - Q3
     - An 8-code trial at ss_cold needs about 22 us to settle to 7 mV against the 12-cycle wait, and shortening the product's waits would leave the model, the logic bench and the co-simulation at 128 and 32.
     - serious
     - The split of V3; the RTL's ``START_WAIT`` and ``BIT_WAIT`` are read by the model (``search_waits``) and the logic bench, the co-simulation wrapper has no parameters, and only the calibration run's build sets ``START_WAIT`` to 4 through a ``defparam``. The search counter is sized for the longer wait (a 4-cycle start wait had made the bit wait 8).
     - ``tests/test_model.py`` reads the waits from the RTL; the logic bench checks a second instance with a 4-cycle start wait, which failed on the old counter and passes now. Both runs timed as full runs at every corner, and ``topup`` also on a 30 us slice (top note, run time). The code under another integrator is still open (V3).
   * - V4
     - At ff_hot the worst device was the comparator's ``xn2inn`` with ``outp`` at 1.935 V, 99.23 % damped and 107.19 % undamped, and the peak was not examined.
     - serious
     - The peaks were traced to the latch's reset and tail charge, the ratioed latch, the strobe inverters, DONE on ``bsource`` and the kit ``buf_2`` cells' own overshoot; a comparator on inner rails with filtered strobe and DONE removed its own peaks (96.93 %) but decided wrongly in the calibration testbench and was taken out (comparator note). Own rows ``ratings_margin`` and ``startup_ratings_margin`` hold 97 %.
     - ``cmpstress`` at three corners under three integrators and 20 seeds at ff_hot on the inner-rail version (comparator note). Not met at ff_hot: VDD18 alone is 96.92 % of the rating, and the kit buffers reach 97.8 to 99.4 % (pending, with the attempts). In the clean-clone CI of 1fadde1: 96.5, 89.8 and 99.4 % over calibration and 93.3, 89.4 and 97.6 % over power-up (tt, ss_cold, ff_hot), both worst at ff_hot on kit buffers (``xbuf_cmp.x0``, ``xbuf_trim4.x3``); rows ``ratings_margin`` and ``startup_ratings_margin`` open. In the clean-clone CI of d5de601 the calibration run at ff_hot read 100.908 % on ``xbuf_cmp.x0`` and failed the ratings row itself; the comparator's output now reaches that buffer through 40 kOhm and 32 fF (commit 815c745, comparator note), and a 110 us slice then read the buffer at 97.2 % and the comparator's ``xn2inn`` at 99.2 %. In the clean-clone CI of 815c745 the calibration run reads 94.16 % at tt and 99.199 % at ff_hot (``xcomp.xn2inn``, drain to bulk), so the ratings row is met again and the 3 % margin is still open at ff_hot.
   * - V8
     - A code trimmed at -20 C or 85 C left the band by 121 to 183 mV at the other end.
     - serious
     - DAC reference Vbe / (R_b - R_a), falling with temperature.
     - Rows ``drift_warmed``, ``drift_cooled``, ``drift_error`` (model, 20 seeds).
   * - V9
     - With the pump clock held the driver-rail regulator had 9 deg of margin.
     - serious
     - Miller 3 pF with 200 kOhm in series; the divider's 5 uA as minimum load.
     - ``drvreg`` from no load to 250 uA: 65.3 deg worst.
   * - V10
     - Behind a kit buf_4 on VDD18, the strobe, DONE and trim buffers reached 1.961 V at ff_hot (100.58 %).
     - minor
     - 40 kOhm and 32 fF before each.
     - ``ifstress``, row ``interface_ratings``: 99.13 % worst.
   * - V5
     - CI took 65 min 49 s and 48 min 20 s on clean clones, and started more ngspice runs than cores.
     - serious
     - ``.ci/run`` runs the pump configuration on one core and the whole circuit on the rest, and prints the CPU time of the sign-off. The top bench is split, saves only the measured nodes, runs with ``xtrtol`` 7 and has 48 instead of 74 behavioural kit resistors (top note, run time).
     - Clean-clone CI of 1fadde1 on an eight-core machine: 91 min in all, sign-off CPU time 567.9 min and wall time 90.0 min, against 45 min and 200 CPU-minutes. This machine ran the same ``topup`` deck three times slower than the machine of the earlier session (top note, run time); ``top`` took 2332 to 3326 s a corner, ``topup`` 2498 to 2920 s, and ``step`` at ss_cold 3783 s. signoff starts the runs in the order of the rows, so the model's 60 runs go first and the top testbenches start after about 17 and 40 minutes. A clean-clone CI of 98853a8, with the VCO's start hold, was stopped after 72 minutes, when ``trimstep`` at ss_cold had found false operating points with the hold's flag on the VCO (VCO note); those DC testbenches now tie the flag to VDDA. A profile of ``top`` on this machine puts 78 % of a run in loading the devices and about 40 % in the kit's behavioural resistors (top note, run time). Clean clones on this machine with nothing else running: d5de601 took 79.5 min (sign-off CPU time 473.3 min) and 815c745 took 81.2 min (exit 0, SIGNOFF OPEN for oriva with only pending rows open and SIGNOFF PASS for the pump; sign-off CPU time 506.9 min, wall time 80.6 min). Not met: ``top_run_time`` and ``ci_run_time`` stay in the pending list with their attempts.
