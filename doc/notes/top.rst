Top testbenches
===============

Design
------

The whole of ORIVA is simulated in two runs, each with every analog block as
transistors, the pump extracted from its layout, the nine interface buffers
extracted from the kit's layout with capacitance only (``[[cell]]`` entry of
``sky130_fd_sc_hd__buf_2`` in ``signoff/oriva.toml``), and the search RTL in
Icarus through d_cosim. VREF is fed through 10 kOhm and VOUT is loaded by
800 kOhm (10 uA at 8.00 V).

``topup``, power-up through the start wait
   VDDA and VDD18 ramp from 1 us to 11 us through 1 Ohm, RST_N is released at
   12 us, and the product's RTL (``build/cosim/oriva_cal.vvp``, 128-cycle
   start wait, 32-cycle bit waits) holds the reset code 01100 while the pump
   brings VOUT up. The run ends at 142 us, just after the search sets the MSB
   at 141.5 us, so it covers the whole start wait and no decision. It gives
   the ratings from power-up (own row ``startup_ratings``), the time at which
   the ready flag rises, the count of strobes and DONE edges during the wait
   (both must be zero), and the settled state at the end of the wait: three
   1 us averages of VOUT ending 16, 8 and 0 us before the first trial go to
   ``settle.txt`` and ``scripts/settle.py`` prints ``start_settle_mv``, the
   distance of the last average from the value that the three approach (own
   row ``start_settled``, at most 10 mV, a quarter of the 40 mV trim step).

``top``, calibration from the settled reset code
   Every node starts at the loop settled on the reset code with DONE low
   (``benches/cal_snapshot.inc``, which ``make cal-snapshot`` writes from a
   150 us run of the loop fixture at code 12 at reltol 5e-4). The supplies are
   up from the start and RST_N is released at 1 us. Because ``topup`` shows
   the output settled at the end of the product's start wait, this run starts
   the search after 4 cycles: its RTL is built with ``-DCAL_START_WAIT=4``,
   which sets ``START_WAIT`` through a ``defparam`` in the co-simulation
   wrapper (``build/cosim/oriva_cal_quick_start.vvp``). The bit wait is the
   product's 32 cycles. The strobes fall at 38.5, 71.5, 104.5, 137.5 and
   170.5 us, DONE rises at 171.5 us and the run ends at 202 us. Before each
   strobe, three 1 us averages of VOUT ending 16, 8 and 0 us before it go to
   ``settle.txt``, and ``scripts/settle.py`` prints ``decision_settle_mv``,
   the worst distance over the five decisions (own row ``decision_settled``,
   at most 10 mV).

The wait values have one source, the parameters of ``rtl/oriva_cal.sv``. The
model reads them from there (``search_waits``), the logic bench reads the
instance's parameters and checks a second instance with a 4-cycle start wait,
and the co-simulation wrapper has no parameters of its own.

You run them at one corner with ``signoff sim signoff/oriva.toml topup --corner
tt`` and ``signoff sim signoff/oriva.toml top --corner tt`` (``make typical``
runs both). The power-up order is changed in ``topup`` with ``--at
vdda_delay=200u --at tend=342u`` or ``--at vdd18_delay=200u --at tend=342u``,
which ``make power-order`` runs at tt and ff_hot.

``settle.py`` estimates the settled value from three equally spaced averages
by Aitken's extrapolation, and takes the distance of the last one from it. A
move between averages of 1 mV or less is read as numerical wander: the
figure is then the larger of the two moves. A sequence that does not
converge (ratio of moves of 1 or more) fails the settling figure, which is
then not printed, so its row gets no value and fails; the run's other
figures are still printed.

The wander was measured once. ``topup`` at ss_cold was run for 190 us with
the reset held low until 60 us, so that the code stayed 01100 and the loop
ran settled for over 80 us (ngspice on a copy of the sign-off's run deck of
commit 9d2e3a7, reltol 1e-3, with 1 us averages of VOUT every 4 us added).
From 104.5 to 188.5 us the averages stayed between 7.6934 and 7.6956 V with
no trend, and the largest move between two averages 8 us apart was
1.35 mV, more than the 1 mV bound, which no run had measured. The power-up
run at ss_cold of 53bf52b, whose averages moved by 0.23 and then 1.01 mV,
failed as not settling (Failures), so a settled output can fail this
measure. The bound was not raised: the runs of the clean-clone CI of 815c745
read the same figures under 1 mV as under 1.35 mV (each of its 18 settling
points, replayed through ``settle.py`` with either bound), and a raised bound would
pass a slow approach of up to 1.35 mV a step as settled. The same long run at reltol 5e-4 stayed between 7.6948 and
7.6960 V from 116.5 to 188.5 us, with 8 us moves of up to 1.19 mV, so the
wander does not shrink with the tolerance.

The level itself differs between runs by more than the wander. Both long
runs end at 7.6956 and 7.6957 V, 12.4 mV below the standard run (7.7080 V at
140.5 us), whose reset is released at 12 us, and the calibration snapshot,
which settles 150 us at code 12 from the loop snapshot at code 24, reads
7.7106 V (loop note). The analog circuit sees the same inputs in the long
runs and in the standard run (the code is 01100 and DONE and the strobe are
low both in reset and in the start wait), so no input of the circuit
explains the 12.4 mV; the reset edge, at 12 us, as the pump starts, in one
run and at 60 us in the others, changes the time steps of the start-up. Why
the settled level keeps that difference was not read; the middle plates of
the series capacitors, tied through megaohms with time constants of
hundreds of microseconds, are a candidate that no run has checked.

Figures
-------

=========================== ==========================================================
Figure                      Definition
=========================== ==========================================================
vout_error_mv               ``top``: mean VOUT over the last 20 us, against 8.00 V
cal_done                    ``top``: 1 when DONE is high at the end of the run
final_code                  ``top``: TRIM[4:0] at the end of the run
strobes_after_done          ``top``: strobes counted from 0.5 us after DONE
code_changes_after_done     ``top``: trim bits that move after DONE
idd_ua                      ``top``: VDDA plus VDD18 current, from 20 us after DONE
fclk_mhz                    pump clock over 50 periods in the last 20 us
stress_pct                  worst terminal voltage of any device over the whole run,
                            as a share of its rating
decision_settle_mv          ``top``: worst distance of VOUT from its settled value at
                            a strobe
start_settle_mv             ``topup``: distance of VOUT from its settled value at the
                            end of the start wait
vout_start_v                ``topup``: VOUT averaged over the last 1 us of the wait
ready_us                    ``topup``: time at which the ready flag rises
start_strobes, start_done   ``topup``: strobes and DONE edges during the start wait
forward_settled_mv          worst forward bias of a MOS junction over the last 20 us,
                            printed only (the row reads the ripple testbench)
time_points                 transient time points
=========================== ==========================================================

Stress measures
---------------

``scripts/stress.py plan`` writes one block of ngspice measures for every kit
device below the top cell, and ``scripts/stress.py judge`` reads the lines that
they leave in ``stress.txt``. The plan must come from the netlists that the
bench simulates. ``make stress`` therefore reads the pump from
``build/extracted/pump.spice`` once that file exists (make variable
``PUMP_NETLIST``), and the interface buffers from
``build/extracted/sky130_fd_sc_hd__buf_2.spice``, which ``signoff extract``
writes. Both runs share the node list ``build/stress/top_saves.inc``.

A ``let`` on a node that does not exist prints an error and keeps the old
vector, so the measures drop their vectors after each device. A missing node
then leaves an empty field, and the judge fails on the garbled line (test
``test_missing_node_fails``).

Numerical settings
------------------

Both runs use the damped trapezoidal rule (``xmu`` 0.35), no device bypass
and ``set xtrtol=7``. ``topup`` steps at most 5 ns and ``top`` at most 2 ns
(``--at tstep_run=X``): with the driver regulator's present compensation the
output wanders by a few mV on the integration alone at 5 ns (drvreg note), and
in the clean-clone CI of 51b4b4c the three averages before the MSB strobe at
tt moved by 3.15 and then 5.29 mV, so the settling figure was refused. At 2 ns
(``signoff sim``, four runs sharing the machine) every decision settled within
0.54, 6.48 and 0.13 mV at tt, ss_cold and ff_hot, and a run took 1322 to
1751 s of analysis time against 993 to 1344 s at 5 ns in that CI. Halving
the step to 1 ns at tt kept code 12 and moved the error from 4.30 to 3.52 mV
and the ratings from 94.02 to 94.10 % (2255 s, 277,948 time points). XSPICE lowers the truncation error factor
from 7 to 1 for the whole circuit whenever an ``A`` device is present; in a
10 us slice of the settled loop at tt (ngspice on a copy of the ``top`` deck,
earlier machine), ``trtol`` 1 took 5,507 time points and 35 s, ``trtol`` 7 took
2,009 points and 18.5 s. On the earlier, unsplit testbench at reltol 5e-3,
``trtol`` 7 let the start-up run away on the pump before its node ties, and on
the tied pump the VCO never started at ff_hot. At 1e-3 every ``topup`` run
under the trapezoidal rule started and settled (figures below).

Both run at reltol 1e-3 (study below). ``--at reltol_run=X``, ``--at
xmu_run=X`` and ``--at gear_run=1`` change the tolerance, the damping and the
integration method.

Tolerance and integrator study
------------------------------

Review item V3 asks that the code, the error and the ratings do not move when
the integration method or the tolerance changes (the code by no step, the
error by under 10 mV, the ratings by under 2 points). These runs were made.
Runs marked A are ``signoff sim signoff/oriva.toml BENCH --corner C -j 1`` with
the given ``--at`` options on commit 4d8f7eb (this comparator), on an earlier
machine, one to three runs at a time. Runs marked B are the same command on
this machine, eight runs sharing its eight cores, with the inner-rail
comparator that was then taken out again (comparator note); that comparator
is idle in ``topup``, which holds no decision, and a 30 us slice of ``topup``
at tt took 23,197 time points and 140,161 iterations with this comparator and
23,145 and 141,720 with the other, so the ``topup`` figures of B carry over.

Calibration run (``top``), damped trapezoidal rule:

======= === ====== ==== ========== =========== =========== =======
Corner  Run reltol code error (mV) ratings (%) settle (mV) CPU (s)
======= === ====== ==== ========== =========== =========== =======
tt      A   2e-3   11   3.4        96.6        32.5        406
tt      A   1e-3   11   7.3        96.5        0.81        707
ss_cold A   2e-3   25   7.1        91.2                    554
ss_cold A   1e-3   24   9.1        89.8        9.64        985
ff_hot  A   2e-3                   101.5                   435
ff_hot  A   1e-3   6    7.0        99.4        0.6         713
======= === ====== ==== ========== =========== =========== =======

At 2e-3 the MSB trial at tt was still rising at its strobe (32.5 mV), which
1e-3 does not show (0.81 mV), so that figure was numerical; the code moved at
ss_cold and the ratings at ff_hot by 2.1 points. 2e-3 is therefore too loose,
and ``top`` runs at 1e-3. At ss_cold the bit-3 trial at 1e-3 was still
settling (9.64 mV, the three averages converging with a ratio of 0.46), just
inside the quarter step. The halving of 1e-3 was run in B at all three
corners (``--at reltol_run=5e-4``), and so was Gear at 1e-3 (``--at
gear_run=1``), but none of these six runs finished within the bench's time-out
of 60 minutes on this machine. The damping change (``--at xmu_run=0.5``) is
under Results.

Runs marked C are ngspice, with no time-out, on copies of the run folders of
the clean-clone CI of 1fadde1 (the same circuit as this note's A and CI
figures), with ``reltol_run`` set to 5e-4 or ``gear_run`` to 1 in the deck,
five runs sharing the eight cores with up to three other runs; the figures
were read from their logs by ``scripts/stress.py judge`` and
``scripts/settle.py`` as the sign-off's post step does. CI is the clean-clone
run at 1e-3.

======= ====== ====== ==== ========== =========== =========== ======= ========
Corner  Run    reltol code error (mV) ratings (%) settle (mV) points  CPU (s)
======= ====== ====== ==== ========== =========== =========== ======= ========
tt      CI     1e-3   11   7.28       96.54       0.81        88,229  2332
tt      C      5e-4   11   0.61       94.22       0.65        153,726 3833
ss_cold CI     1e-3   24   9.10       89.76       9.64        125,479 3326
ss_cold C      5e-4   25   4.48       90.45       10.21       320,763 7146
ff_hot  CI     1e-3   6    6.98       99.42       0.60        84,767  2347
ff_hot  C      5e-4   6    1.65       99.24       0.56        169,253 4106
======= ====== ====== ==== ========== =========== =========== ======= ========

At ss_cold the halving moved the code by one step, from 24 to 25, with the
error 9.10 and 4.48 mV (both codes within 10 mV of 8.00 V) and the ratings
0.69 points apart. The bit-3 trial was still settling at its strobe, 9.64 mV
from its end value at 1e-3 and 10.21 mV at 5e-4, just over the row's quarter
step; the LSB decision then sits within the numerical spread of the output,
so the last bit follows the tolerance. At tt and ff_hot the halving kept the code, moved the error by 6.7 and
5.3 mV, under the 10 mV of V3, and the ratings by 2.32 and 0.17 points: at tt
just over the 2 points of V3, with the worst device moving from the kit
buffer ``xbuf_cmp.x0`` (gate to drain, 96.54 %) to the comparator's
``xpsr_q`` (gate to source, 94.22 %), so the buffer's figure at 1e-3 still
carries numerical ringing. At ff_hot the worst device moved from
``xbuf_cmp.x0`` to the comparator's ``xn2inn`` (drain to bulk) at nearly the
same figure. The same code at half the tolerance also shows that the
error figure itself carries about 5 to 7 mV of numerical spread. Gear at
1e-3 (C, tt and ff_hot) had not finished after 5049 and 5054 s of CPU and
was stopped, so that the machine could run the snapshot and CI; Gear stays
unshown for ``top``.

Power-up run (``topup``), damped trapezoidal rule:

======= === ====== =========== ============= ==================== =========== =======
Corner  Run reltol ratings (%) worst device  VOUT at wait end (V) settle (mV) CPU (s)
======= === ====== =========== ============= ==================== =========== =======
tt      A   2e-3   94.55                     8.0178               6.76        549
tt      B   2e-3   95.78       xbuf_trim3.x0 8.0185               0.96        1672
tt      B   1e-3   93.31       xbuf_trim3.x0 8.0247               0.23        2931
ss_cold A   2e-3   88.80                     7.7081               0.15        661
ss_cold B   1e-3   90.63       xbuf_ready.x0 7.7165               0.68        3268
ff_hot  B   1e-3   97.82       xbuf_trim4.x3 8.1817               1.08        3003
======= === ====== =========== ============= ==================== =========== =======

Between 2e-3 and 1e-3 the ratings moved by 2.5 points at tt and 1.8 at
ss_cold, and the settled output by 6 to 8 mV. 2e-3 is therefore too loose for
the ratings, and ``topup`` also runs at 1e-3, whose start is settled within
1.1 mV at every corner. At 2e-3, A and B also differ from each other at tt
(94.55 against 95.78 %, and a slow drift of 6.76 mV at the end of the wait
against 0.96 mV), which at that tolerance follows details that should not
matter, an idle comparator's other topology or another machine.

Under Gear (``--at gear_run=1``, B, 1e-3) the VCO of the first design never
started at tt, ss_cold or ff_hot: VOUT stayed at 2 mV at tt with no pump
clock. This is the ring's balanced point, to which item V2 of the review
asked for a defined start. With the start hold of the VCO note, a 20 us slice
under Gear at tt (``signoff sim signoff/oriva.toml topup --corner tt --at
gear_run=1 --at tend=20u --at waves=1 -j 1``, on the first wiring of the
hold, whose flag then came from the inverter that also drives the ready
logic) held clk at VDDA until 10.735 us, then ran at a 24 ns period, 18 ns by
20 us, and VOUT rose to 3.77 V at 19.9 us (63,475 time points, 1047 s). A
whole ``topup`` under Gear at tt was started on a deck assembled before the
stress plan was rebuilt for the hold, and was stopped after 3877 s of CPU
without figures; the whole power-up under Gear is still to be run.

The output at the end of the start wait and the snapshot that ``top`` starts
from differ by the tolerance: ``topup`` at 1e-3 ends at 8.0247 V (tt) and
7.7165 V (ss_cold), the snapshot at 5e-4 holds 8.0138 V and 7.7223 V. Earlier
runs of the loop at ss_cold from one start showed the same size of offset
between tolerances (7.7257 V at 2.5e-4, 7.723 V at 5e-4, 7.716 V at 1e-3),
so the difference is numerical and both runs begin on the same settled loop
within about 11 mV.


Run time
--------

Each figure is ngspice's analysis time of one run. This machine is an
eight-core AMD EPYC at 2.0 GHz, and the same ``topup`` deck at 2e-3 took
three times the CPU time of the earlier machine for the same number of time
points (1672 s against 549 s at tt). A ring-oscillator probe of 11 kit
inverters took 8.76 s here with eight other runs on the machine and 8.30 s
with four, so the sharing accounts for about 5 % and the rest is the machine.

Before the split, the one damped run from power-up through calibration at
5e-3 took 25.5 min (tt), 32 min (ss_cold) and 26 min (ff_hot) of CPU on the
earlier machine. The split and the changes below brought ``top`` at 1e-3
under 12 minutes there at tt and ff_hot (A: 707 and 713 s) but not at ss_cold
(985 s), and on this machine
``top`` at 1e-3 took about 38 minutes (2263 s at tt, 2342 s at ff_hot, B) and
``topup`` 49 to 55 minutes. The item stays open (``top_run_time``).

- Only the nodes that the figures and the stress measures read are saved.
- Each stretch of the filter's and the divider's middle-plate ties is one
  res_xhigh_po, which cut the kit's behavioural resistors of the top cell from
  74 to 48. In a 10 us slice of the settled loop those bodies took about 46 %
  of the CPU time, and the cut saved about 15 % a time point.
- ``set xtrtol=7`` restores the truncation error factor that XSPICE lowers to
  1 when an ``A`` device is present, which cut a 10 us slice at tt from 5,507
  to 2,009 time points (35 s to 18.5 s, earlier machine).
- The calibration starts from the settled snapshot after a 4-cycle start wait,
  so it no longer carries the slew-limited power-up, which held half of the
  time points at ss_cold.
- Tried and not kept: device bypass (15 % faster, more wander), Gear (three
  times the time points), a 20 ns maximum step and KLU (slower), ``itl4`` 30
  and ``abstol`` 1e-10 (no change).
- Profile on this machine, on 20 us slices of the ``top`` deck of 1fadde1 at
  tt (ngspice on copies of the run folder, two to five runs sharing the
  machine): with ``rusage all`` on a 10 us slice, loading the devices took
  78 % of the analysis time and factoring and solving the matrix 12 %. The
  circuit holds 343 BSIM4 devices, 48 behavioural resistors, 863 capacitors
  and 372 resistors. With the body of ``res_xhigh_po`` made a plain resistor
  (a profiling copy of the kit file, not the design) the slice took 95 s
  against 163 s beside it, so the kit's behavioural resistors still cost
  about 40 % of the run. KLU took 118 s against 124 s; device bypass no fewer
  iterations; ``abstol`` 1e-10 and ``vntol`` 1e-5 no fewer time points;
  ``chgtol`` 1e-13 took 23 % fewer time points and 10 % fewer iterations, but
  it loosens the charge tolerance that the V3 study holds, so it is not used.
  The slice takes about 5 Newton iterations a time point and about 35 time
  points a pump clock period.

Ratings margin
--------------

Review item V4 asks for 3 % margin to the ratings at every corner, under
both integrators. Own rows ``ratings_margin`` (``top.stress_pct``) and
``startup_ratings_margin`` (``topup.stress_pct``) hold 97 %. VDD18 alone at
ff_hot, 1.89 V, is 96.92 % of the 1.95 V rating of the 1.8 V devices, so 3 %
leaves 1.5 mV for every edge of every 1.8 V node. The kit ``buf_2`` interface
cells overshoot VDD18 by about 22 mV at ff_hot from their own gate-drain
coupling (comparator note), and they set the worst device of both runs at
ff_hot: ``xbuf_trim4.x3`` at 97.82 % in ``topup`` (B) and ``xbuf_cmp.x0`` at
99.4 % in ``top`` (A). The comparator version that removed its own peaks made
wrong decisions in ``top`` and was taken out (comparator note). A copy of
``cmpstress`` with 100 fF of MIM on each logic buffer output and on
``cal_cmp`` (``signoff sim signoff/oriva.toml cmpstress --corner ff_hot -j 1``
on the copy and on the bench as it is) moved the worst buffer node only from
1.9196 V to 1.9153 V, the internal node of ``xbuf_cmp``, which the
comparator's output edge drives, while the comparator's own ``xpsr_q`` stayed
at 99.07 and 99.05 %. Both rows stay open at ff_hot with their attempts in
``signoff/pending``.

Results
-------

Clean-clone CI of commit 92218d1 (``signoff run signoff/oriva.toml`` through
``.ci/run``, HOME empty, ``PATH=/usr/local/bin:/usr/bin:/bin``, nothing else
running), with the logic's nets filtered into their interface buffers
(comparator note) and ``top`` at its 2 ns step. The times are ngspice's
analysis time with up to seven runs sharing the cores, on the machine of a
later session, which ran the same ``top`` deck at 5 ns in about half the time
of the machine of the earlier CI runs (Run time).

============================ ============= ============= =============
Figure                       tt            ss_cold       ff_hot
============================ ============= ============= =============
``topup`` analysis time (s)  1027          1236          1075
``topup`` time points        98,802        114,864       97,603
ready_us                     10.73         12.09         9.77
vout_start_v                 7.9894        7.7223        8.0626
start_settle_mv              0.45          0.24          0.44
``topup`` stress_pct         92.79         89.65         97.27
``topup`` worst device       xbuf_trim3.x0 xbuf_ready.x0 xbuf_trim3.x3
``top`` analysis time (s)    1423          1846          1319
``top`` time points          149,453       178,769       142,625
final_code                   12            24            9
vout_error_mv                4.30          21.65         4.17
decision_settle_mv           0.54          6.48          0.13
idd_ua                       268.1         303.4         274.9
fclk_mhz                     12.37         18.16         11.85
efficiency_pct               9.05          8.81          8.09
``top`` stress_pct           94.02         89.73         98.59
``top`` worst device         xbuf_trim3.x3 xbuf_trim3.x3 xcomp.xpsr_q
============================ ============= ============= =============

The time points count the accepted and rejected steps (ngspice's
``Transient timepoints``). DONE rises at 171.5 us at every corner, with no
strobe and no code change after it. At ss_cold the search decides on an
output that is still settling from each trial: the bit-3 trial at 71.5 us is
6.48 mV from its settled value, inside the quarter step, and the three
averages before it (7.9623, 7.9870 and 7.9969 V) converge. The search there
ends on code 24, one above the loop fixture's 23 (Open, below).

Halved tolerance on a slice
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Since the whole run at 5e-4 did not finish within its time-out, the first
80 us, which hold the MSB and bit-3 decisions, were run at 5e-4 and at 1e-3
(``signoff sim signoff/oriva.toml top --corner tt --at reltol_run=R --at
tend=80u -j 1`` on commit 8b4b240; the run's figures that need DONE are not
measured, and the post script is not run). The 1e-3 slice repeats the CI
run's averages to the last digit. At tt:

======================================== =========== ===========
Figure, first 80 us at tt                1e-3        5e-4
======================================== =========== ===========
VOUT before the MSB strobe (V)           8.1397      8.1377
VOUT before the bit-3 strobe (V)         7.8979      7.8955
settling at those strobes (mV)           0.00, 0.60  0.66, 0.21
stress_pct                               96.01       94.22
worst device                             xbuf_cmp.x0 xcomp.xpsr_q
time points                              35,244      62,470
CPU time (s)                             800         1345
======================================== =========== ===========

Both decisions, 138 mV above and 102 mV below 8.00 V, are the same, the trial
levels move by 2.0 and 2.4 mV, the settling stays under 1 mV and the ratings
move by 1.8 points, within what V3 allows; at 5e-4 the ratings figure is lower
still, so the damped figure at 1e-3 does not read low. 

At ss_cold, the same pair:

======================================== ============= ==============
Figure, first 80 us at ss_cold           1e-3          5e-4
======================================== ============= ==============
VOUT before the MSB strobe (V)           7.8085        7.8103
VOUT before the bit-3 strobe (V)         7.9735        7.9776
settling at those strobes (mV)           1.80, 9.64    2.78, 7.71
stress_pct                               89.76         90.39
worst device                             xbuf_trim3.x3 xbuf_strobe.x3
time points                              48,032        123,997
CPU time (s)                             1156          2344
======================================== ============= ==============

Both decisions, 190 mV and 22 to 26 mV below 8.00 V, are the same, the trial
levels move by 1.8 and 4.1 mV, the ratings by 0.6 points, and the bit-3 trial
is still settling at its strobe at both tolerances (9.64 and 7.71 mV). The
last three decisions, and ff_hot, were not run at 5e-4.

Undamped rule
~~~~~~~~~~~~~

The calibration was run again with the trapezoidal rule undamped (``signoff
sim signoff/oriva.toml top --corner C -j 1 --at xmu_run=0.5`` on commit
1fadde1, this machine, three to four runs sharing it, the first of them during
the end of the CI run above):

============================ ================ ================ ================
Figure, undamped (damped)    tt               ss_cold          ff_hot
============================ ================ ================ ================
final_code                   11 (11)          24 (24)          6 (6)
vout_error_mv                4.4 (7.3)        2.8 (9.1)        9.1 (7.0)
stress_pct                   101.62 (96.54)   92.60 (89.76)    107.84 (99.42)
worst device                 xbuf_cmp.x0      xcomp.xpclk1     xbuf_cmp.x0
decision_settle_mv           0.76 (0.81)      22.4 (9.64)      0.85 (0.60)
time points                  129,198          174,031          126,431
CPU time (s)                 2571             3634             2669
============================ ================ ================ ================

The code does not move at any corner and the error moves by 2.1 to 6.3 mV,
within what V3 allows. The ratings move by 5.1, 2.8 and 8.4 points, so that
figure does not hold under the undamped rule: at tt and ff_hot the worst
device is again the output PMOS of ``xbuf_cmp``, gate to drain, where the
undamped rule rang at 5e-3 (Failures, Interface buffer above its rating), and
the undamped rule takes about 45 % more time points. At ss_cold the LSB trial
drifts down by 2.5 and 2.3 mV in the 16 us before its strobe (8.0179, 8.0154
and 8.0132 V), a ratio of 0.91, so the settling figure extrapolates to
22.4 mV, where the damped run converges (ratio 0.39, 0.88 mV). Which of the
two integrators is right on these two figures is not shown without a tighter
tolerance, whose runs did not finish.

Open
----

- The whole ``top`` run at 5e-4 holds the code and moves the error by under
  10 mV at tt and ff_hot, but moves the ratings at tt by 2.32 points, just
  over the 2 points of V3, and at ss_cold it ends one code higher (25 against
  24), with the bit-3 trial 10.21 mV from its end value at its strobe
  (Tolerance and integrator study, C). The slow corner's trials need a longer
  settling than the 32-cycle bit wait gives them at this loop gain, which is
  what the loop gain work of V2 is for. ``top`` under
  Gear did not finish in 84 minutes of CPU. Under the undamped rule the code
  holds and the error moves by at most 6.3 mV, but the ratings move by up to
  8.4 points and the settling at ss_cold reads 22.4 mV.
- With the VCO's start hold the ring starts under Gear in a 20 us slice of
  ``topup`` at tt; the whole power-up under Gear has not been run.
- ``topup`` with the VCO's start hold (``signoff sim signoff/oriva.toml topup
  -j 3`` at commit 9d2e3a7, extracted pump, outside CI): VOUT at the end of the start wait
  8.0161, 7.7080 and 8.1764 V, ratings 93.31, 89.35 and 97.69 % (tt, ss_cold,
  ff_hot), start settled within 0.21 mV at tt and 0.76 mV at ff_hot; at
  ss_cold the three averages rose by 0.23 and then 1.01 mV, which
  ``scripts/settle.py`` reads as not settling, although a settled run of
  the same deck moves by up to 1.35 mV (settling measure); in the clean-clone
  CI of 815c745 the same corner read 0.66 mV. The level at the end of the start wait differs from
  run to run by up to 15 mV at ss_cold for a cause not read (settling
  measure).
- ``benches/cal_snapshot.inc`` was made again with the VCO's start hold
  (loop note). ``top`` at ss_cold from it (``signoff sim signoff/oriva.toml
  top --corner ss_cold -j 1`` on the working tree after 53bf52b, alone on
  this machine, 1891 s of analysis time, 89,504 time points) ended on code 25
  with a 3.43 mV error and ratings of 91.42 %, with every decision within
  6.42 mV of its end value (bit 4 2.10, bit 3 6.42, bit 2 2.44, bit 1 0.82,
  bit 0 0.08 mV). From the stale snapshot the CI run of 53bf52b had read
  12.60 mV there; the snapshot's start 12 mV off its settled level and
  the hold's change of the loop were not separated. The loop fixture keeps
  code 24 at ss_cold, the code nearest 8.00 V in that fixture (loop note).
  In the clean-clone CI of 815c745, with the comparator's output slowed into
  its buffer (comparator note), ``top`` ended on codes 11, 25 and 6 with
  errors of 0.88, 3.24 and 12.55 mV, ratings of 94.16, 90.27 and 99.20 %,
  and every decision within 0.59, 7.92 and 0.60 mV (tt, ss_cold, ff_hot),
  in 2161, 2990 and 2238 s of analysis time.
- The 3 % ratings margin misses at ff_hot on the kit interface buffers.
- Neither run takes the 12 minutes of the plan on this machine.
- The power-order runs (``make power-order``) were not made on the split
  testbench.

Failures
--------

Decisions on a rising output (V3 of the review of the calibrated circuit)
   The earlier testbench ran power-up and calibration in one run, with a
   40-cycle start wait and 12-cycle bit waits to keep it short. At ss_cold
   the output was still rising from power-up through the first trials (VOUT
   7.383 V at the first decision and 8.060 V at the fifth, undamped run), and
   the search ended on code 28, 71.1 mV above 8.00 V, undamped, and on code 24
   (1.5 mV) damped (``xmu`` 0.35). With the product's waits the same undamped
   deck ended on code 24 at 1.9 mV. A calibration whose code follows the
   integrator's damping is not a result, so the testbench was split as above.

Settling figure that hid the power-up ratings, on an unmeasured wander bound
   In the project's CI run of 53bf52b (exit 1 after 4921 s), ``topup`` at
   ss_cold printed averages
   that moved by 0.23 and then 1.01 mV before the MSB, 0.01 mV over the 1 mV
   wander bound, and ``settle.py`` failed. Its post step ran the settling
   check after the stress judge with ``&&``, so the whole post exited with 1
   and the sign-off dropped every figure of that run: ``startup_ratings``,
   which the same deck met at ss_cold at 89.35 % in a run outside CI
   (commit 9d2e3a7), had no value there and failed CI. The post
   steps of ``top`` and ``topup`` now leave only the settling figure
   unprinted when its check fails. The 1 mV bound had been chosen, not
   measured; a settled run of 88 us at ss_cold moved by up to 1.35 mV between
   averages 8 us apart (settling measure above), so the measure can fail a
   settled output. The bound stays at 1 mV; a run that fails it now loses
   only its settling figure.

Pump with the middle-plate string diverges at a 5 ns step
   With the pump's middle plates tied to a res_xhigh_po string from vpump and
   ``tran 5n``, vpump read 25.7 V at 12 us at tt and a full run at ff_hot ended
   with VOUT at 56.6 V, while ``tran 1n`` read 0.42 V at 8 us. The start-up
   depended on the time step. The ties were moved to pump nodes through
   res_high_po (pump note), after which every run finishes at every corner.

Extracted pump with device bypass
   With the extracted pump and device bypass a top run at tt ended with VOUT at
   47.7 V and code 0. Every top and loop testbench now runs without bypass.

Comparator stress testbench without its search build
   When the top testbench was split, the Makefile stopped building the short
   search (40 and 12 cycle waits) that only ``cmpstress`` still used, and
   ``cmpstress``, which no row runs in CI, failed at once on the missing file.
   The co-simulation wrapper now also takes ``CAL_BIT_WAIT``, and ``make
   cosim`` builds ``build/cosim/oriva_cal_short.vvp`` for that testbench
   alone.

Interface buffer above its rating
   On the kit's standard-cell SPICE, which carries no junction areas, the
   internal node of ``xbuf_cmp`` reached 1.98 V at ff_hot. The buffers are now
   simulated from the kit's layout, extracted, and the rest of the peak was
   trapezoidal ringing at reltol 5e-3, which the damped rule and the tighter
   tolerance remove (comparator note).

Earlier figures
---------------

Before the split, on the present pump with its node ties, the damped
testbench (reltol 5e-3, 40 and 12 cycle waits, 150 us) read codes 11, 24 and
6, output errors of 5.4, 1.5 and 7.1 mV, and ratings of 94.31, 90.71 and
99.23 % at tt, ss_cold and ff_hot, in 25.5, 32 and 26 minutes of CPU. The
power-order runs of that testbench (200 us late VDDA or VDD18, 350 us) ended
on code 11 at tt (3.1 and 4.7 mV) and code 6 at ff_hot (10.3 and 10.1 mV),
with DONE high and no strobe or code change after it.
