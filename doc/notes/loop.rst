Regulation loop and top level
=============================

The top level ``oriva`` wires the blocks as the block diagram in the README shows, with the logic ports of the search behind ``sky130_fd_sc_hd__buf_2`` cells on VDD18. The ``topup`` testbench runs the whole circuit from power-up through the start wait, and ``top`` runs the calibration from the settled reset code, both with the search RTL in Icarus (top note). ``trimstep`` holds the control current at its code-12 value with a DC servo on vfb and steps the code through all 32 values.

Loop testbenches
----------------

Three testbenches run the closed loop on transistors at a frozen code with DONE high. They share ``benches/loop_fixture.inc``, which picks the code from the corner's supply: 12 at tt, 23 at ss_cold and 9 at ff_hot. Each is the code whose output with the round cell on lies within half a step of 8.00 V in this fixture, so the search, which keeps a bit while the output without the round cell is at or below 8.00 V, ends on it. The model's calibration ends on 11, 21 and 9, since the model's output sits 20 to 40 mV above the transistors' at tt and ss_cold; code 11 at tt read 7.9684 V at -20 C and 7.9625 V at 85 C, and code 22 at ss_cold's process and supply 7.9729 V at -20 C (drift section below). ``benches/loop_circuit.inc`` holds the circuit at a code set by the including testbench, which the drift testbench shares.

The fixture starts every node of the circuit from a settled snapshot, ``benches/loop_snapshot.inc``. ``make loop-snapshot`` runs the fixture at each corner for 120 us at reltol 5e-4 (``benches/loopsnap.sp`` through ``benches/snapshot/snapshot.toml``, outside CI), keeps the last time point of every node, and writes one ``.ic`` line a node with the three corner values picked by VDDA. Each run starts from the snapshot before it, so running the target again after a circuit change moves the snapshot to the new settled point. The circuit has no inductors and its MOS models are quasi-static, so the node voltages hold the whole state except the devices' internal body nodes, which follow within a few nanoseconds. The first snapshot was made from the earlier rough start (VOUT at 8.0 V, vpump at 8.72 V, the pump nodes on a straight line between them and each middle plate at its tie), which took about 60 us to settle at ss_cold.

.. list-table::
   :header-rows: 1

   * - Supply
     - Corner
     - Code
     - VOUT of the snapshot
     - Refresh run time
   * - 3.0 V
     - ss_cold
     - 23
     - 8.0012 V
     - 1084 s
   * - 3.3 V
     - tt
     - 12
     - 7.9956 V
     - 670 s
   * - 3.6 V
     - ff_hot
     - 9
     - 7.9896 V
     - 639 s

These snapshots were first made for the DAC reference that follows temperature (bias note), by 120 us runs of ``make loop-snapshot`` started from the snapshot before it (1621 to 2638 s of analysis time a run with up to fourteen runs sharing eight cores). The first run at tt took code 11 and the first at ss_cold code 22, from the model, and both were stopped and run again at 12 and 23 once the drift runs had shown those codes (drift section below). For the driver regulator's compensation from no load to full load (drvreg note) the file was then written again by ``make loop-snapshot-refresh``, 40 us at each corner from that snapshot; VOUT moved by 0.2 mV or less. The run times above are ngspice's analysis time of the refresh, with up to seven runs sharing eight cores.

The calibration testbench starts from a second snapshot, ``benches/cal_snapshot.inc``, which ``make cal-snapshot`` writes from a 150 us run of the same fixture at the reset code 12 with DONE low, started from the loop snapshot, at reltol 5e-4 (``--at code=12 --at done_level=0 --at settle=150u``). Made for the driver regulator's compensation (drvreg note), from the refreshed loop snapshot, its VOUT is 7.9826 V (tt), 7.7287 V (ss_cold) and 8.0565 V (ff_hot), in 3953, 5290 and 3931 s of ngspice analysis time with up to thirteen runs sharing eight cores. At ss_cold and ff_hot the runs' own VOUT measure found no point at the end, since the kept span ends a rounding step short of it, and the snapshot file was written all the same.

.. list-table::
   :header-rows: 1

   * - Testbench
     - What it does
     - Figure
   * - step
     - VREF steps 10 mV up at 10 us and back one level later. A level lasts 40 us at ss_cold and 25 us at tt and ff_hot, and each is averaged over its last 5 us.
     - overshoot_pct, the worse of the two steps against its own size
   * - ripple
     - Runs 8 us at a fixed VREF and takes the worst peak to peak of eight single clock periods over the last 4 us. The stress plan of the top testbench reads every device over the run, with the last 4 us counted as settled.
     - ripple_mv, forward_settled_mv
   * - headroom
     - Runs the loop beside a second bias, controller, DAC and VCO with vfb pulled to ground, at the same code, and compares the two clocks over 30 periods after 10 us.
     - headroom_pct
   * - drifthold
     - Runs the loop for 20 us at the code of a calibration at one end of -20 to 85 C, at the other end (below), from a snapshot of its own, and averages VOUT over the last 5 us.
     - hold_error_mv

Every loop testbench runs without device bypass and stops with an error when VOUT leaves 7 V to 9 V, so that a runaway can never give a figure.

Drift after one calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~

ORIVA calibrates once, at start-up, and then holds its code while the gyroscope
warms or cools anywhere within -20 to 85 C. The ``drifthold`` testbench runs
the loop at the code that calibration ends on at one end of that range, with
DONE high, at the temperature of the other end, at each corner's process,
supply and passives. ``benches/drift_fixture.inc`` picks that code by the
corner's supply and ``cal_temp``. Its rows ``drift_warmed`` (calibrated at
-20 C, held at 85 C) and ``drift_cooled`` (the other way round) hold the mean
VOUT of the last 5 us of a 20 us run within 100 mV of 8.00 V, and the run is
void unless that mean moved by less than 2 mV from the 5 us before. The run
caps its step at 1 ns (``tstep_run``), because with the 5 ns of the other loop
testbenches the held output wandered by up to 4 mV at ff_hot and the check
voided the run (drvreg note). The model carries the same check over 20 seeds
(model note, ``drift`` bench).

The testbench starts from its own snapshot, ``benches/drift_snapshot.inc``,
which ``make drift-snapshot`` writes from 160 us runs of ``benches/driftsnap.sp``
at reltol 1e-3, the testbench's own tolerance, with 5 ns steps, started from
the loop snapshot; from it the testbench's 1 ns steps move VOUT by up to
1.8 mV within a run held at 85 C.
Each value is picked by ``cal_temp`` and then by VDDA. The present file was
made for the driver regulator's compensation (drvreg note), from the refreshed
loop snapshot, in 1974 to 2908 s of analysis time a run with up to thirteen
runs sharing eight cores; its VOUT lies between 7.9891 and 8.0000 V.

The codes are those whose output at the calibration's end, with the round cell
on, lies within half a step of 8.00 V in this loop, so the search, which keeps
a bit while the output without the round cell is at or below 8.00 V, ends on
them there. The DAC reference now follows the pump's and the VCO's temperature
terms (bias note), so the code is the same at both ends: 12 at tt's process and
supply, 23 at ss_cold's and 9 at ff_hot's. At tt the model's code, 11, read
7.9684 V at -20 C and 7.9625 V at 85 C, 32 and 38 mV low, so code 12 was
taken, and at ss_cold code 22 read 7.9729 and 7.9749 V, so code 23 was taken
(``driftsnap`` runs outside CI).

Runs of ``signoff sim signoff/oriva.toml drifthold --corner tt,ss_cold,ff_hot``
with ``--at temp=85 --at cal_temp=-20`` and with ``--at temp=-20 --at
cal_temp=85``, from the snapshot (extracted pump, every other block its
schematic, no mismatch), on the circuit of 892def2, before the driver
regulator's compensation was changed (drvreg note):

.. list-table::
   :header-rows: 1

   * - Process and supply
     - Code
     - VOUT at -20 C
     - VOUT at 85 C
     - Calibrated at -20 C, held at 85 C
     - Calibrated at 85 C, held at -20 C
   * - tt, 3.3 V
     - 12
     - 7.9969 V
     - 7.9885 V
     - -11.5 mV
     - -3.1 mV
   * - ss_cold's, 3.0 V
     - 23
     - 7.9989 V
     - 7.9869 V
     - -13.1 mV
     - -1.1 mV
   * - ff_hot's, 3.6 V
     - 9
     - 7.9982 V
     - 7.9932 V
     - -6.8 mV
     - -1.8 mV

Step study, calibrated at -20 C and held at 85 C (``signoff sim`` as above
with ``--at tstep_run=T``, on the circuit with the interface filters of the
comparator note, outside CI):

==================== =============== =============== ===============
Largest step         tt              ss_cold         ff_hot
==================== =============== =============== ===============
5 ns                 -10.4 mV        -9.2 mV         -6.7 mV
2 ns                 -13.6 mV        -14.9 mV        -8.4 mV
1 ns (the testbench) -11.3 mV        -10.9 mV        -6.4 mV
0.5 ns               -10.2 mV        -9.2 mV         -5.7 mV
==================== =============== =============== ===============

At 5 ns the run held at -20 C at ff_hot's process and supply moved by
2.25 mV between its last two windows and was void; at 2 ns (both
directions), 1 ns and 0.5 ns every run moved by at most 0.27 mV. Halving the testbench's 1 ns moves the figures by
1.0, 1.7 and 0.7 mV, so they carry about 2 mV of integration error, against
the 100 mV of the rows. In the clean-clone CI of 92218d1 the runs read
-11.3, -10.9 and -6.4 mV calibrated at -20 C and held at 85 C, and +1.7, -0.9
and +1.5 mV the other way round (tt's, ss_cold's and ff_hot's process and
supply); the last two windows moved by at most 0.37 mV, and a run took 165 to
228 s of analysis time with up to seven runs sharing the cores. The interface
filters of the comparator note came after the snapshot; their nodes sit at
the logic levels and are not in the file, so each run's operating point sets
them.

On the circuit of 892def2 a run took 142 to 209 s of analysis time with up to
ten runs sharing eight cores, and the last two windows moved by at most
0.83 mV. At ss_cold's process
at 85 C the output rose by 9 mV within the run from the snapshot's 7.9781 V, so
that point of the snapshot had not fully settled in 160 us; the run's own
windows met the 2 mV check.

Tolerance study
~~~~~~~~~~~~~~~

Each testbench was run at ss_cold at two relative tolerances a factor of two apart, with everything else equal (pump as before its middle-plate ties, global shunt of 1e12 Ohm present, and for the step pair also the divider before its tie). Runs named by their options are ``signoff sim signoff/oriva.toml BENCH`` with those options, and the others are ngspice on a copy of the signoff deck with only the tolerance changed. The chosen tolerance is the looser one of a pair whose figure moved by less than 5 % of the step (step) or of the figure (ripple, headroom). CPU time is the one-thread analysis time, or the wall time where ngspice did not print it (within 2 % of the CPU time by ``ps``).

.. list-table::
   :header-rows: 1

   * - Testbench
     - Options
     - Figure
     - CPU time
     - Run
   * - step
     - reltol=1e-3, bypass=0
     - 5.19 % (step 48.7 mV, levels 7.9811, 8.0298, 7.9763 V)
     - about 640 s
     - ``--corner ss_cold --at reltol_run=1e-3``
   * - step
     - reltol=5e-4, bypass=0
     - 1.59 % (step 52.1 mV, levels 7.9860, 8.0382, 7.9861 V)
     - about 1480 s
     - ``--corner ss_cold --at reltol_run=5e-4``
   * - step
     - reltol=2.5e-4, bypass=0
     - none, stopped by the 30 minute time-out
     - over 1800 s
     - ``--corner ss_cold --at reltol_run=2.5e-4``
   * - ripple
     - reltol=2e-4, bypass=0
     - 0.0517 mV
     - 585 s
     - copy of the 1e-4 run at 2e-4
   * - ripple
     - reltol=1e-4, bypass=0
     - 0.0505 mV
     - 900 s
     - ``--corner ss_cold --at reltol_run=1e-4``
   * - headroom
     - reltol=2e-3, bypass=0
     - 73.24 %
     - 365 s
     - copy of the 1e-3 run at 2e-3
   * - headroom
     - reltol=1e-3, bypass=0
     - 73.01 %
     - 1065 s
     - ``--corner ss_cold --at reltol_run=1e-3``

Halving the step testbench's tolerance from 1e-3 to 5e-4 moved the overshoot by 1.7 mV, 3.3 % of the step, which passed the rule. The settled levels, however, moved by 5 to 10 mV and the step itself by 3.5 mV (7 %). A later 1e-3 run at ss_cold, in the final circuit, read 34.7 % on the down step, because the end level sat 15 mV above the start level, so 1e-3 is not enough at this corner and step now runs at 5e-4. The pair that would prove 5e-4 could not be run, because 2.5e-4 exceeds the 30 minute time-out, and a 5e-4 run costs about 25 minutes of CPU, more than the 10 minutes aimed at. ripple runs at 2e-4 (2.4 % of the figure between the pair) and headroom at 2e-3 (0.3 %).

Results from the settled snapshot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Figures of the clean-clone CI of commit 892def2 (extracted pump, every other block its schematic, from the snapshot above, at the testbenches' own settings). Times are ngspice's analysis time with seven runs sharing the cores of the eight-core machine, so they are upper bounds of a run's CPU time.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Overshoot, worse step (limit 15 %)
     - 1.42 %
     - 0.65 %
     - 2.29 %
   * - Levels (start, up, end)
     - 8.0006, 8.0760, 8.0020 V
     - 8.0013, 8.0381, 8.0021 V
     - 7.9931, 8.0626, 7.9942 V
   * - Step run time
     - 582 s (1e-3)
     - 3022 s (5e-4)
     - 512 s (1e-3)
   * - Ripple, worst single period (limit 2 mV)
     - 0.086 mV
     - 0.029 mV
     - 0.139 mV
   * - Ripple without the straight-line correction
     - 0.137 mV
     - 0.045 mV
     - 0.171 mV
   * - Settled clock (ripple)
     - 12.35 MHz
     - 17.69 MHz
     - 11.82 MHz
   * - Ripple run time
     - 343 s
     - 402 s
     - 314 s
   * - VCO headroom (limit 30 %, ss_cold)
     -
     - 67.7 % (fclk 17.64 MHz, fmax 54.62 MHz), 871 s
     -

The tolerance runs in the paragraphs that follow were made on the circuit before the DAC reference followed temperature, at codes 11, 24 and 6. The tolerances chosen from them are unchanged.

The step testbench's tolerance was halved once at ss_cold on this setup (``--at reltol_run=2.5e-4``, 3502 s, 274062 time points): overshoot 0.72 % against 0.33 % at 5e-4, levels 8.0079, 8.0489 and 8.0105 V, a step of 41.1 mV against 42.7 mV. The overshoot moved by 0.4 % of the step, within the 5 % of the tolerance rule, so 5e-4 stands. The end level at 2.5e-4 sits 3 mV above the start level, which is the drift towards the settled point of the tighter tolerance, as in the ripple testbench below.

To shorten CI, the looser tolerance of 1e-3 was run at every corner on the same setup (``signoff sim signoff/oriva.toml step --corner C -j 1 --at reltol_run=1e-3``, with five to eleven runs sharing the eight cores). At tt it read 2.30 % against 0.53 % at 5e-4, a move of 1.8 % of the 77 mV step, in 376 s of CPU. At ff_hot it read 0.69 % against 0.33 %, 0.4 % of the 73 mV step, in 368 s. At ss_cold it read 8.17 % against 0.33 %, and the step itself shrank from 42.7 mV to 31.1 mV, so halving moved the figure by 8 % of the step, outside the rule. The step testbench therefore runs at 1e-3 at tt and ff_hot (picked by VDDA) and keeps 5e-4 at ss_cold. The 5e-4 runs at tt and ff_hot took about 30 minutes of wall time each in the clean-clone CI with up to fifteen runs sharing the cores.

The levels agree with those of the earlier runs from the rough start (below) within 0.7 mV, and at tt the up level is the same with 25 us and 40 us levels, so 25 us is long enough there. At ss_cold the loop is overdamped and the up level of a 40 us level may still be about 1 mV short of its end value (4 % of the 43 mV step), which lowers the printed step and leaves the overshoot figure near zero. A longer run at ss_cold that would show the end value was made with ngspice outside signoff and without signoff's compatibility mode, so it simulated a different circuit and is not used.

The ripple testbench runs at 2e-4, and the loop at that tolerance settles a few millivolts away from the snapshot made at 5e-4, so VOUT still moves by up to 3.4 mV over the 4 us window at tt. Within one clock period that drift adds up to 0.06 mV to the peak to peak, which the straight line through each period's ends takes out. The eight periods then agree within 1 uV at tt.

The settled forward bias of the ripple testbench is 261.0 mV at tt on X22 of the extracted pump (b0 below vss). Rerun in its run folder with the maximum step halved to 0.25 ns it read 261.0 mV (40631 time points against 26702), and with the tolerance halved to 1e-4 it read 260.4 mV, so both moves are under 0.3 % of the figure.

The snapshot was written before the comparator was given its power-down on DONE and was not made again. The fixture holds DONE high, so the comparator's nodes leave their snapshot values at the start of each run. Their settling was not plotted, but the loads give time constants of tens of nanoseconds. At tt the ripple moved from 0.0859 mV to 0.0848 mV and the settled forward bias from 261.0 mV to 261.2 mV with the power-down (``signoff sim signoff/oriva.toml ripple --corner tt -j 1``).

Earlier results from the rough start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Runs of ``signoff sim signoff/oriva.toml BENCH --corner C -j 1`` on the extracted
pump with its middle plates tied to pump nodes (pump note), at the codes of the
fixture (24, 11 and 6). Times are ngspice's analysis time with up to eleven runs
sharing eight cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Overshoot at 5e-4, worse step (limit 15 %)
     - 0.60 %
     - 1.13 %
     - 0.95 %
   * - Levels at 5e-4 (start, up, end)
     - 7.9978, 8.0747, 7.9976 V
     - 8.0064, 8.0496, 8.0067 V
     - 7.9872, 8.0602, 7.9870 V
   * - Overshoot at 1e-3
     - 5.46 %
     - 19.48 %
     -
   * - Ripple, worst single period (limit 2 mV)
     - 0.086 mV
     - 0.044 mV
     - 0.139 mV
   * - Settled clock (ripple)
     - 12.30 MHz
     - 17.72 MHz
     - 11.79 MHz
   * - VCO headroom (limit 30 %, ss_cold)
     -
     - 67.0 % (fmax 53.75 MHz)
     -
   * - Analysis time (step at 5e-4, ripple, headroom)
     - 1822 s, 913 s
     - 3524 s, 1302 s, 814 s
     - 1536 s, 869 s

At 1e-3 the step testbench misses at ss_cold, so it stays at 5e-4; the run
that halves 5e-4 was not made. The up step at ss_cold is 43 mV against 77 mV
at tt, because the loop gain at ss_cold is lower.

Results
~~~~~~~

The table gives the figures of the loop testbenches at the tolerances above, without the global shunt and with the divider's middle-plate tie. The pump in these runs is the schematic as it was before its middle-plate ties, because with the ties every loop run diverges (see the open failures). The runs were made by ngspice on decks built from the testbenches and the corner headers that signoff writes, with only the pump subcircuit exchanged.

Results are from the schematic at the calibrated code of each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Overshoot, worse step (limit 15 %)
     - 5.27 % (1)
     - 1.31 % at 5e-4, 34.7 % at 1e-3 (2)
     - 2.04 %
   * - Step at VOUT, up
     - 76.1 mV (1)
     - 52.0 mV at 5e-4
     - 72.7 mV
   * - Ripple, worst single period (limit 2 mV)
     - 0.107 mV
     - 0.052 mV
     - 0.157 mV
   * - Peak to peak over 30 to 34 us
     - 0.127 mV
     - 0.396 mV
     - 0.160 mV
   * - Settled clock
     - 11.12 MHz
     - 13.84 MHz
     - 11.04 MHz
   * - VCO headroom (limit 30 %, ss_cold)
     -
     - 72.3 % (fmax 49.86 MHz)
     -
   * - CPU time of the runs (step, ripple, headroom)
     - 823 s, 590 s
     - 1846 s, 723 s, 517 s
     - 667 s, 566 s

(1) From ``signoff sim signoff/oriva.toml step --corner tt --at reltol_run=1e-3`` before the pump and divider ties, with the global shunt. No tt step run with the final circuit was made.

(2) At 1e-3 the down step's end level sat 15 mV above the start level, which is the numerical wander and not the loop (see the tolerance study).

At ss_cold and 5e-4 the levels were 7.9821, 8.0341 and 7.9817 V, so the end level returned to the start level within 0.4 mV. That run took 1846 s of CPU on a shared machine, which is at the 30 minute time-out of a signoff run, so the step row at ss_cold may time out in CI. The tt and ff_hot step figures are at 1e-3 and were not rerun at 5e-4.

Failures
--------

Output load as a current sink
   A first top run with a 10 uA current sink on VOUT started from an operating point with VOUT at -12.9 V, because nothing supplies the sink while the pump is off. Fix: the load is an 800 kOhm resistor, 10 uA at 8.00 V, which is also closer to the electrode bias network that ORIVA feeds.

Middle-plate ties on the feedback divider
   The first filter tied the middle plates of its stacked capacitors to a tap of the feedback divider through 2 MOhm. After power-up the reservoir plate sits about 0.25 V above that tap and relaxes with a time constant of about 240 us, so it injects 0.1 uA into the divider for the whole calibration. At code 12 the output read 7.95 V with the ties and 8.09 V without them, and the top run at tt ended 126 mV low. Fix: the plates are tied to a 16 MOhm string of their own from VOUT (0.5 uA), so their relaxation current no longer reaches vfb.

Charge tolerance and floating nodes
   To shorten the top run, a charge tolerance of 1e-12 was tried. It cut the time points by four, but the series node between the stacked PMOS devices of the pump's NOR gates, which floats while both are off and holds about 2 fF, drifted to -9 V, and the stress measure read 119 %. With 1e-13 it reached -1 V, and with the default it stays within 0 and 3.3 V. Fix: the default charge tolerance, with a relative tolerance of 3e-3 and device bypass.

DC sweeps in the trim step testbench
   A DC sweep of vfb needed dynamic gmin stepping at every point (about 580 iterations a point), so 32 sweeps took about 30 minutes. Fix: a bench DC servo sets vfb for the target control current, and one operating point is solved for each code. Plain Newton still fails at every code with the servo closed, so the testbench skips it (``noopiter``) and starts with gmin stepping, which cut a run from 13.2 s to 10.2 s of CPU at ss_cold, sample 1, with the same 40.92 mV (``signoff sim signoff/oriva.toml trimstep --corner ss_cold --samples 2 -j 1``, rerun by ngspice in the run folder).

Controller range
   At a 10 uA controller tail, the trim step between codes 30 and 31 was 230 mV. The controller note gives the cause and the fix (a 30 uA tail).

Top run time
   The top run costs 6 to 9 ms a time point with about 330 MOS devices and 145 poly resistors, and the pump edges need about 30 points a clock period at the default charge tolerance. The search RTL in the top run is therefore built with a 40-cycle start wait and 12-cycle bit waits (``build/cosim/oriva_cal_short.vvp``), which brings the run to 150 us. The product default stays at 128 and 32 cycles. At 12 us, a bit wait is still four loop time constants at the slow corner.

Slow wander at ss_cold
   At ss_cold and code 12, with a relative tolerance of 3e-3 and device bypass, VOUT wandered by about 10 mV within one reference level, the up step read 29 mV of the expected 50 mV, and overshoot read 28.6 %. Two runs that differed only in bypass parted by 13 mV. Cause: numerical. The tolerance study above shows the settled levels still moving by 5 to 10 mV between 1e-3 and 5e-4 without bypass, and 3e-3 with bypass is looser again. The fixture also ran code 12 at every corner, whose settled point at ss_cold lies about 0.34 V below the 8.0 V start. Fix: no bypass, the tolerances above, and the calibrated code of each corner. Overshoot at ss_cold now reads 5.19 % at 1e-3 and 1.59 % at 5e-4. Code 12 was not rerun at the new tolerance, so the share of each cause is not known.

Ripple window held the loop's settling
   The ripple testbench took the peak to peak over the last 4 us. At ss_cold the loop is still settling from its start there, and the window read 0.41 mV at both 2e-4 and 1e-4, eight times the ripple of one clock period (0.05 mV). Fix: the figure is the worst of eight single clock periods, and the 4 us span is still printed (span_pp_mv).

Global simulator shunt
   signoff/oriva.toml carried rshunt=1e12 so that the floating middle plates had a DC path. Every middle plate now has a tie of its own, and the shunt is removed. It was not harmless: at tt the divider ratio read 1.4e-5 lower with it than without it. Without the shunt, ``signoff sim signoff/oriva.toml trimstep bias drvreg vcocurve gmctrl compoffset daclin filterac pumpchar --corner tt --samples 0`` reported no singular matrix. bias, drvreg, gmctrl and trimstep still go through dynamic gmin stepping at their operating point. The figures agree with those recorded with the shunt: bias start-up 5.96 us and phase margin 86.3 deg, drvreg 66.7 deg, VCO 3.07, 10.65, 24.12 and 42.14 MHz at 2, 6.5, 15 and 27 uA, controller Gm 81.0 uS, filter pole 156.7 kHz and plate 4.39 V, pump 11.48 uA and 0.825 MOhm. The trim step read 38.80 mV with the shunt and 38.80 mV without it (the same run with rshunt=1e12 added by hand). No node was found that still needs a DC path. divratio is refused by signoff (see the divider note) and was run by hand, and the top testbench was not run.

Slow tail of the pump's plate ties
   A step run with the pump plates started 0.3 V off their taps was planned but never made, first because every loop run diverged with the early ties and then because the loop testbenches moved to the settled snapshot, which starts every plate where the settled loop holds it. The offset parameter went with the old start. The ties' own time constant is about 8 us, from the pump note, so a plate that started off its tie would settle within the 10 us before the step testbench's first level.

One calibration did not hold over temperature
   With the DAC reference at VREF / R_u, a code trimmed at one end of -20 to 85 C left the output band at the other. The first ``drifthold`` runs (commit a75ac88, from the loop snapshot, 40 us at tt and ff_hot and 120 us at ss_cold, at the codes of the model's calibration at each end) read at 85 C with the code of -20 C: 8.1347 V at tt (code 13), 8.1288 V at ss_cold's process and supply (code 23) and 8.1208 V at ff_hot's (code 10); and at -20 C with the code of 85 C: 7.8482 V (code 8), 7.8166 V (code 16) and 7.8654 V (code 6). That is 121 to 183 mV from 8.00 V. The ss_cold runs and ff_hot's run at -20 C were still moving by 2.4 to 5.6 mV in their last 5 us, so the testbench voided them, and the others missed the rows. The model's ``drift`` bench read 162.9, 180.9 and 144.7 mV. Cause: the pump's diode drops and the VCO's load swing fall as the part warms, so the pump clock at a fixed control current rises while the clock that holds 8.00 V falls, and the loop gain of 1.5 to 6 passes most of that to VOUT. One calibration removes it only at its own temperature. Fix: the DAC reference is Vbe / (R_b - R_a), which falls by about a third over the range (bias note). A first reference that took part of the constant-gm current out of VREF / R_u was dropped for its mismatch (bias note).

Open failures
-------------

Light load leaves the output band
   ``make load-sweep`` runs the ``loadsweep`` testbench, the loop fixture for 40 us at a set load resistor (reltol 1e-3, no bypass), at 10, 9, 8, 7, 6, 4, 2 and 0 uA at tt, ss_cold and ff_hot, and writes the Load sweep document. The loop regulates down to 9 uA at tt, 10 uA at ss_cold and 8 uA at ff_hot. Linear interpolation of the output error puts the band edge near 8.5, 9.2 and 7.7 uA. Below that VOUT rises by about 64, 129 and 47 mV per uA, which is R_o divided by one plus the loop gain of a proportional loop, and at no load it stands 529, 968 and 393 mV high (the Load sweep document, run with the DAC reference from the Vbe / R loop at codes 12, 23 and 9). The pump clock keeps running evenly at every load, down to 2.0 to 2.3 MHz at no load, so the VCO's floor, which the first review expected to end regulation near 5.5 uA at ff_hot, is never reached. A separate check at tt, ss_cold and ff_hot (bias, controller, DAC at the corner's code and VCO, with vfb held 0.4 V above VREF through 510 kOhm, run with ngspice outside the testbenches) left ictl at 0.06 to 0.10 V with no clock edge, so the clock's floor is a stopped clock. The tolerance of 1e-3 follows from the step study above, whose settled levels moved by 5 to 10 mV when it was halved, against 50 mV or more per uA of load. The drift between the last two 5 us windows is at most 4.8 mV (ss_cold, 10 uA). Loads above 10 uA were not swept. No fix is made here: the lowest regulated load must be stated in the datasheet as 10 uA over the corners, and a wider load range needs more loop gain.

Interface buffer behind the comparator
   The ``sky130_fd_sc_hd__buf_2`` that carries the comparator decision to the search sees 2.10 V between gate and drain at ff_hot (107.6 % of 1.95 V) and 1.98 V at tt, although the same comparator and buffer alone, strobed at ff_hot with 20 fF on each side, stay at 1.92 V. Adding 20 fF of estimated wire load on the comparator output and on the buffer output, and 0.5 ns edges on the search outputs, did not help (the worst was 2.06 V before and 2.10 V after). The moment and the cause in the whole circuit are not found yet, so the ratings row stays pending.

Runaway with the pump's middle-plate ties
   With the pump's middle-plate ties, every loop run that was made diverged after 17 to 26 us (step at ss_cold and ff_hot, and three 25 to 70 us runs at ss_cold): at ss_cold the pump tap tap14 jumped in one time point from 5.6 V to -313 V and then to -1020 V, m9 followed to kilovolts, and VOUT rose to 60 V at ss_cold and 254 V at ff_hot. It happened with and without the global shunt, and at relative tolerances of 1e-3 and 5e-4. The tie string uses sky130_fd_pr__res_xhigh_po_0p35, whose body resistance is scaled by 1 - 1e-3 abs(V) - 1e-4 V^2/l^2 and turns negative near 1 kV across a segment, so once a Newton step lands far enough out the false solution holds itself. The filter and divider ties of res_xhigh_po w=0.69 did not do this in any run. The pump schematic is not changed here, so the step, ripple and headroom rows now stop with an error until the tie string is mended. Before the 7 V to 9 V guard was added, signoff judged the ff_hot run as met with 3.8 % of overshoot on a 254 V output, because the figure is a ratio.
