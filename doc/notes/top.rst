Top testbench
=============

Design
------

The ``top`` testbench runs the whole of ORIVA from power-up through
calibration. Every analog block is simulated as transistors, and the search
RTL runs in Icarus through d_cosim behind the ``sky130_fd_sc_hd__buf_2``
interface cells. The RTL is built with a 40-cycle start wait and 12-cycle bit
waits (``build/cosim/oriva_cal_short.vvp``), so a run lasts 150 us. VDDA and
VDD18 ramp from 1 us to 11 us through 1 Ohm, VREF is fed through 10 kOhm, RST_N
is released at 12 us and VOUT is loaded by 800 kOhm.

You run it at one corner with ``signoff sim signoff/oriva.toml top --corner tt``
(or ``make typical``). The power-up order is changed with ``--at
vdda_delay=200u --at tend=350u`` or ``--at vdd18_delay=200u --at tend=350u``,
which ``make power-order`` runs at tt and ff_hot.

The interface buffers are simulated from the kit's layout, extracted with
capacitance only, because the kit's standard-cell SPICE has no junction areas
and its internal nodes then overshoot the rails. The ``[[cell]]`` entry of
``sky130_fd_sc_hd__buf_2`` in ``signoff/oriva.toml`` selects that netlist.

Figures
-------

=========================== ==========================================================
Figure                      Definition
=========================== ==========================================================
vout_error_mv               mean VOUT over the last 20 us, against 8.00 V
cal_done                    1 when DONE is high at the end of the run
final_code                  TRIM[4:0] at the end of the run
strobes_after_done          strobes counted from 0.5 us after DONE
code_changes_after_done     trim bits that move after DONE
idd_ua                      VDDA plus VDD18 current, from 20 us after DONE to the end
fclk_mhz                    pump clock over 50 periods in the last 20 us
stress_pct                  worst terminal voltage of any device over the whole run,
                            as a share of its rating (the ratings row)
well_max_v                  highest n-well voltage of any 5 V PMOS
cap_plates_max_v            highest voltage across any MIM capacitor
forward_startup_mv          worst forward bias of a MOS source or drain junction before
                            the last 20 us
forward_settled_mv          the same over the last 20 us, printed only (the row reads
                            the ripple testbench, see below)
time_points                 transient time points, also counted before reset release
                            and before DONE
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
writes. Note that the extracted pump also needs its ``layout`` key in the
models configuration, or the bench still simulates the schematic and every
renamed node fails.

A ``let`` on a node that does not exist prints an error and keeps the old
vector, so the measures drop their vectors after each device. A missing node
then leaves an empty field, and the judge fails on the garbled line. The test
``test_missing_node_fails`` plans from ``tests/cases/stress_stack.spice`` and
simulates ``tests/cases/stress_stack_extracted.spice``, whose middle net is
renamed as an extraction renames it.

Run time
--------

The plan allows 12 minutes a corner. Before this study a run took 23 to 26
minutes (``signoff sim``, ``save all``, ``tran 5n 150u``, reltol 5e-3, bypass,
default charge tolerance). Every attempt below was timed on a 20 us slice at
tt: the deck that ``signoff sim signoff/oriva.toml top --corner tt --at
tend=20u`` writes, run again with ``ngspice -b`` with one change each. These
slices use the pump with the middle-plate bias string unless noted. The
machine was shared, so CPU times can move by about 10 %.

================================== ======== =========== =============================
Attempt (20 us at tt)              CPU (s)  time points Result
================================== ======== =========== =============================
reference, ``save all``            90       8198        mean VOUT 11.50 V
save only the 346 measured nodes   93       8198        identical figures, kept
``set xtrtol=7``                   79       4763        mean VOUT 32.8 V, rejected
``method=gear``                    25       4364        pump never starts, rejected
maximum step 20 ns                 > 259    n/a         stopped unfinished, slower
KLU solver                         > 259    n/a         stopped unfinished, slower
``tran 2n``                        254      17846       mean VOUT 4.71 V
old pump, ``tran 5n``              298      27384       mean VOUT 1.53 V
================================== ======== =========== =============================

XSPICE lowers ``trtol`` from 7 to 1 for the whole circuit whenever an ``A``
device is present. Restoring 7 halves the time points but lets the output run
away, so the run stays at ``trtol`` 1. No attempt brought the run under the
12 minutes, and the run-time item stays open.

On the present circuit, with the pump's node ties and the damped rule, ``set
xtrtol=7`` was tried again on full runs. At ff_hot it finished with 32,487 time
points, but the pump clock never ran in the last 20 us and the efficiency read
0.01 %, so the output never rose, and the tt and ss_cold runs were stopped. A
20 us slice at ss_cold took 4,800 accepted points against 29,480 at ``trtol`` 1,
about six a clock period, and only 2.1 times less CPU.

Most of the run is the start-up. A copy of the ss_cold run stopped at 40 us
(``rusage all``) took 69,771 accepted and 34,128 rejected time points and 22.5
minutes of CPU, which is half of the whole run's 139,640 points. Until the
output nears 8 V the controller sits at its limit and the VCO runs near 40 MHz,
the plan's minimum of 35 MHz at ss_cold, so each clock period costs about 50
points. Matrix loading took 76 % of the CPU, factoring 7 % and solving 2 %, so
the cost is the device evaluation of every time point, and raising the Newton
iteration limit (``itl4``) or ``abstol`` did not change it.

Failures
--------

Pump with the middle-plate string diverges at a 5 ns step
   With the repaired pump (middle plates tied to a res_xhigh_po string from
   vpump) and ``tran 5n``, vpump reads 7.85 V at 8 us, 25.7 V at 12 us and
   30.7 V at 16 us at tt, and VOUT 27.0 V at 20 us. With ``tran 1n`` the
   same deck reads 0.42 V at 8 us, as the pump before the repair does at
   ``tran 5n`` (0.45 V at 8 us, VOUT 5.0 V at 20 us). A full run at ff_hot
   (``signoff sim signoff/oriva.toml top --corner ff_hot``, 8 min 39 s of CPU,
   50632 time points) ended with a mean VOUT of 56.6 V, code 0 and no pump
   clock in the last 20 us, so none of its figures can be used. The result of
   the start-up therefore depends on the time step with this pump, and the
   top testbench is not valid on it until the cause is found in the pump.

Results on the pump before the repair
-------------------------------------

Because the repaired pump diverges (see Failures), the figures below were taken
on the pump schematic as it was before the middle-plate string was added
(``blocks/pump.spice`` at the commit before the repair), with every other block
as it is now and the interface buffers extracted. The deck is the one that
``signoff sim signoff/oriva.toml top --corner tt`` and ``--corner ff_hot``
write, with the old pump put into its cells and the stress plan made again from
that pump, run with ``ngspice -b``. ss_cold was not run.

============================ ============= =============
Figure                       tt            ff_hot
============================ ============= =============
CPU time                     15 min 17 s   15 min 50 s
time points                  101222        104617
final_code                   9             5
vout_error_mv                12.8          17.6
idd_ua                       228.5         240.4
fclk_mhz                     11.06         11.00
stress_pct                   101.34        106.25
worst device                 xbuf_cmp.x0   xbuf_cmp.x0
well_max_v                   11.15         11.20
cap_plates_max_v             4.51          4.56
forward_startup_mv           782.8         630.9
forward_settled_mv           715.7         583.8
============================ ============= =============

A full run now takes about 15.5 minutes of CPU, against the 23 to 26 minutes
recorded before. The saved node list, the extracted buffers and the trim DAC
and bias changes that came with the pump repair all lie between the two, and
the 20 us slice showed no gain from the node list alone, so the share of each
is not known. The run is still above the 12 minutes of the plan.

The worst device at both corners is the output PMOS (``x0``) of the extracted
``sky130_fd_sc_hd__buf_2`` behind the comparator, across gate and drain. Its
gate node ``a_27_47`` peaks at 1.902 V (tt) and 1.980 V (ff_hot), and its
output dips to -0.075 V and -0.096 V during the bit decisions. The extraction
alone moved ff_hot from 107.6 % to 106.3 % and left tt at 101.3 %.

A longer channel on the comparator's output inverter (``xpbuf`` and ``xnbuf``,
L 0.15 um to 0.5 um) was tried to slow the edge on ``cmp``, on the same decks.
It gave 101.27 % at tt and 105.69 % at ff_hot (codes 9 and 5, VOUT error 13.4
and 18.0 mV), and the gate peak and the output dip of the buffer still fall at
the bit decisions (117.5 us). The edge of ``cmp`` is therefore not the cause,
and the change was not kept. The cause was later found to be numerical: at
reltol 5e-3 the trapezoidal rule rings on the buffer's edge (comparator note,
Ratings at the interface buffer). The top testbench stays at 5e-3 with a damped
trapezoidal rule (see Ratings at the top testbench's tolerance).

Forward bias
------------

The worst forward bias at both corners and in both windows is on the drain
junction of the stacked PMOS devices of the pump's clock NOR gates
(``xpump.xmpa1``, ``xmpa2``, ``xmpb1``, ``xmpb2``, node ``astack`` or
``bstack`` above ``vdrv``). Their series node floats while both devices are
off and is kicked above the well at every clock edge, so the peak stays in the
settled loop (715.7 mV at tt, 583.8 mV at ff_hot) and the ``forward_settled``
row is not met. The next worst device, the well switch ``xmsb2``, reads
353.5 mV (tt) and 371.1 mV (ff_hot) settled. The duration of the start-up
peaks and the current that they carry were not measured.

Extracted pump with device bypass
   Once every testbench simulated the extracted pump, a full top run at tt
   (``signoff sim signoff/oriva.toml top --corner tt``, reltol 5e-3 with
   bypass) ended with a mean VOUT of 47.7 V and code 0, and the ss_cold and
   ff_hot runs had not finished after 45 minutes of CPU. The same extracted
   pump gave sane figures in ``ripple`` (tt), ``step`` (ss_cold) and
   ``pumpstress`` (every corner), which run without bypass. The top testbench
   now runs without bypass too, which was not enough: in a clean-clone CI run
   the top runs ended with a mean VOUT of 28.6 V (tt), 340 V (ss_cold) and
   318 V (ff_hot), code 0 and no pump clock at the end. The cause is the
   middle-plate ties of the pump (pump note), and every top row stays open
   until they are mended.

Results on the extracted pump with its node ties
------------------------------------------------

With the middle plates tied to pump nodes through res_high_po (pump note), the
top testbench runs to the end at every corner on the extracted pump
(``signoff sim signoff/oriva.toml top --corner C -j 1``, reltol 5e-3, no
bypass, nine runs sharing eight cores, so the wall times are upper bounds of
the CPU time).

============================ ============= ============= =============
Figure                       tt            ss_cold       ff_hot
============================ ============= ============= =============
wall time                    24 min        33 min        under 47 min
time points                  124720
final_code                   11            28            6
vout_error_mv                4.6           71.1          10.5
idd_ua                       261.6         302.5         272.0
efficiency_pct               9.31          8.92          8.20
fclk_mhz                     12.25         18.83
stress_pct                   101.76        95.20         107.19
forward_settled_mv           428.2         444.0         296.4
============================ ============= ============= =============

Every row of the testbench is met except ``ratings`` at tt and ff_hot (the
interface buffer behind the comparator, see below) and ``forward_settled`` at
tt and ss_cold (the NOR stack node of the pump's driver, device ``xmpb2``).
The stretch row ``efficiency`` reads 9.31 % at tt: the extracted pump's wiring
capacitance and the ties raise the settled clock.

At ss_cold the search ends on code 28, 71 mV above 8.00 V. A run with the
product's waits (128 and 32 cycles, 330 us; ngspice on a copy of the signoff
deck with ``build/cosim/oriva_cal.vvp``) also ends on code 28 at 8.071 V, so
the short waits are not the cause. The loop fixture, where DONE is high from
the start, puts code 24 at 8.006 V and code 17 at 7.853 V. That run with the
product's waits was made with ngspice outside signoff's compatibility mode, so
it simulated a different circuit and does not count.

A run with waveforms (``signoff sim signoff/oriva.toml top --corner ss_cold
--at waves=1``, and the same deck with vfb and the plate nodes written out)
shows that the output is still rising from power-up while the search runs.

========== ========== ========== ==========
Time (us)  Code       VOUT (V)   vfb (V)
========== ========== ========== ==========
52         12         7.383      1.107
65         16         7.696      1.154
78         24         7.882      1.182
91         28         7.997      1.200
104        30         8.060      1.209
117        29         8.074      1.211
150        28         8.070      1.211
========== ========== ========== ==========

The figures are 1 us averages ending at the given time, just before each
decision, from the undamped run. At the decision on code 28 vfb reads
1.1995 V, only 0.5 mV below VREF, although code 28 settles near 8.07 V, so
the bit is kept. The 40-cycle start wait of the testbench leaves the first
trials on a rising output at this corner, so the decision on code 28 is
marginal, and the damped run below, which differs only in its integration,
ends on code 24 at 1.5 mV from 8.00 V. Both causes are therefore likely, the
rising output making the decision marginal and the numerics tipping it. The same
undamped deck with the product's waits (128 and 32 cycles, ``build/cosim/oriva_cal.vvp``
in place of the short search, 330 us, run with ngspice in signoff's run folder and its
compatibility mode) ends on code 24 at 1.9 mV from 8.00 V, with DONE at
306.5 us. The loop fixture's code 24 is therefore the code that the product's
calibration picks at ss_cold, and the clean-clone CI run of the damped
testbench also ends on 24 (1.5 mV).

Ratings at the top testbench's tolerance
   The buffer's overshoot is trapezoidal ringing at reltol 5e-3 (comparator
   note). These settings were tried against it:

   - Gear integration at 5e-3 (``method=gear``): 98.8 % at ff_hot on the
     cmpstress testbench with the same time points, but the whole top
     testbench at tt then never started its clock (VOUT 2 mV, code 31), so it
     was not kept.
   - reltol 1e-3 on cmpstress (comparator note): 94.3 %, 89.9 % and 99.1 % at tt,
     ss_cold and ff_hot, but the top testbench would take about three times as
     long as at 5e-3, beyond the CI budget.
   - Trapezoidal damping at 5e-3 (``xmu`` below its undamped 0.5), kept at
     0.35 as described below.

Trapezoidal damping
-------------------

The top testbench runs at reltol 5e-3 with ``.options xmu=0.35``. The damping
factor was first swept on the cmpstress testbench at 5e-3 (``signoff sim
signoff/oriva.toml cmpstress --corner C -j 1 --at reltol_run=5e-3 --at
xmu_run=X``, schematic blocks, buffers extracted). Each run took 92 to 116 s
of CPU and about 27,300 time points, whatever the damping. The 0.5 row is the
undamped 5e-3 row of the comparator note. The 0.45 and 0.4 runs were made at
ff_hot only, and their peaks were not recorded.

==== ====== ========== ============================ ================================
xmu  tt (%) ff_hot (%) buffer gate peak and dip, tt buffer gate peak and dip, ff_hot
==== ====== ========== ============================ ================================
0.5  100.95 106.26
0.45        103.1
0.4         100.1
0.35 94.39  98.53      1.826 V, -41 mV              1.907 V, -20 mV
0.3  93.96  98.50      1.832 V, -27 mV              1.892 V, -25 mV
0.2  94.20  98.63      1.802 V, -6 mV               1.893 V, -1 mV
==== ====== ========== ============================ ================================

From 0.35 down, the worst device at ff_hot is the comparator's ``xnregen_p``
(drain or gate to bulk), no longer the buffer, and the figures lie within 0.6
points of the undamped 1e-3 runs of the comparator note (94.25 % and 99.07 %).
At 0.2 the buffer's gate peak and output dip shrink below those of the 1e-3 run
(1.838 V and -21 mV at tt), so strong damping also removes part of the real
overshoot. Note that the damped figures at ff_hot read 0.4 to 0.6 points below
the 1e-3 run, not above it.

The whole top testbench was then run with the damping in its options line
(``signoff sim signoff/oriva.toml top --corner C -j 1``, extracted pump,
schematic of the other blocks, buffers extracted, two or three runs sharing
the machine). The undamped figures are those of the table in Results on the
extracted pump with its node ties.

================== ======= ======= ======== ============ ============= =========== ============
Figure             tt, 0.5 tt, 0.3 tt, 0.35 ss_cold, 0.5 ss_cold, 0.35 ff_hot, 0.5 ff_hot, 0.35
================== ======= ======= ======== ============ ============= =========== ============
CPU time                   29 min  25.5 min              32 min                    26 min
time points        124720  114720  111470                139640                    116730
final_code         11      11      11       28           24            6           6
vout_error_mv      4.6     8.6     5.4      71.1         1.5           10.5        7.1
idd_ua             261.6   263.8   262.0    302.5        294.3         272.0       267.6
fclk_mhz           12.25   12.56   12.43    18.83        17.90         11.72       11.90
stress_pct         101.76  94.09   94.31    95.20        90.71         107.19      99.23
forward_settled_mv 428.2   463.8   457.5    444.0        524.8         296.4       329.0
================== ======= ======= ======== ============ ============= =========== ============

At ff_hot with ``xmu=0.3`` the VCO never started. The run ended after 4.5
minutes of CPU and 32,696 time points with VOUT at 7 mV, code 31 and no clock
in the last 20 us, as with Gear integration. The cause was not examined. Damped
integration, like Gear, can hold an oscillator at its balanced point when the
steps are long, which would explain it. At 0.35 the clock started at every
corner, so 0.35 was kept, with little room below it.

At 0.35 the code is the same at tt and ff_hot, the output error moves by 0.8 mV
(tt) and 3.4 mV (ff_hot), the clock by 1.5 % and the current by under 2 %.
These moves are of the size of a tolerance change in the loop testbenches
(loop note). At ss_cold the damping moved the search from code 28 (71.1 mV
above 8.00 V) to code 24 (1.5 mV), which is the code that the loop fixture
puts at 8.006 V (``loop_codes``). This suggests that the undamped ringing
also swayed a decision at ss_cold, but no top run at 1e-3 was made to confirm
it, so the move is not explained yet. The settled forward bias on the pump's
stack node rises by 30 to 80 mV. That figure comes from the coarse steps across
the clock edges (pump note) and moves with any change of the step.

The worst device at 0.35 is the buffer's output PMOS (``xbuf_cmp.x0``, drain
to source) at 94.31 % at tt, and the comparator's ``xn2inn`` (drain to bulk,
``outp`` at 1.935 V) at 99.23 % at ff_hot, with the buffer's output PMOS at
98.2 %. The ``outp`` peak was not examined, and no top run at 1e-3 was made to
compare it. The margin at ff_hot is under 1 %, and the top testbench was not
run with mismatch.

Open
----

The power-order runs (``make power-order``, 350 us a run) were made at ff_hot
on the node-tied pump: with VDDA 200 us late the search ends on code 6 at
10.3 mV from 8.00 V, and with VDD18 200 us late on code 6 at 10.1 mV, with
calibration done and no strobe or code change after DONE in both. At tt, with VDDA 200 us late the search ends on code 11 at 3.1 mV from 8.00 V,
and with VDD18 200 us late on code 11 at 4.7 mV, again with calibration done and no strobe or
code change after DONE (``signoff sim signoff/oriva.toml top --corner tt --at vdda_delay=200u --at tend=350u``,
and the same with ``vdd18_delay``). The run time is still above 12 minutes a corner.
The settled forward bias of the driver's stack nodes reads above 400 mV at tt
and ss_cold from the testbench's coarse steps across the clock edges (pump
note), so the ``forward_settled`` row reads the ripple testbench instead, which
runs the same circuit settled at the calibrated code with steps that resolve
the edges (261.0, 263.3 and 252.9 mV at tt, ss_cold and ff_hot). With the trapezoidal rule damped (``xmu`` 0.35) the ratings row reads
94.31 % at tt, 90.71 % at ss_cold and 99.23 % at ff_hot, so its margin at
ff_hot is under 1 %.
