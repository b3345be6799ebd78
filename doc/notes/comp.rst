Comparator
==========

Design
------

The comparator runs on VDD18 with 1.8 V devices only. Two resistively loaded
NMOS preamplifier stages come first. Each has an IR drop of about 0.27 V across
its loads, which sets a gain of about 6.5 a stage in weak inversion, so the
latch offset is divided by about 40. The first stage (nfet_01v8, W = 24 um,
L = 2 um, 0.48 uA a side, 562 kOhm loads) sets most of the offset and isolates
the 510 kOhm ``vfb`` node. The second stage (W = 12 um, L = 2 um, 0.24 uA a
side, 1.12 MOhm loads) keeps the latch kickback off the first. All loads are
res_high_po. The tails are copies of an NMOS diode fed from the PMOS diode on
``ib_comp``, so they track VREF / R_u and the IR drops do not depend on the
resistor corner.

A StrongARM latch follows, clocked through two inverters on ``strobe``. The
reset of the output nodes is released two inverters after the tail turns on,
and each output node carries 32 fF of MIM, so that neither the channel charge
of the latch devices nor the reset coupling lifts a node far above VDD18. Each
strobe node carries 18 fF of MIM for the same reason. Inverters buffer both
latch outputs into a ratioed set-reset latch, two cross-coupled inverters with
weak PMOS devices that an NMOS on ``set`` or ``reset`` overdrives. It holds
``out`` from one decision to the next. ``out`` is high when ``vinp`` is above
``vinn``.

With ``strobe`` low the latch draws no current, so the idle current is that of
the two stages and their bias chain, about 2.6 uA at tt. After calibration
``done`` powers the block down. A PMOS header above the bias mirror opens, so
the bias block's 0.48 uA sink pulls ``ib_comp`` to ground and stops, and an NMOS
grounds the tail mirror. The header sits above both mirror devices rather than
in series with ``ib_comp``, so the diode still clamps ``ib_comp`` while the bias
block starts. The block contains 41 MOS devices, 12 resistor segments
and 8 MIM capacitors.

Ports
-----

======= ========= =========================================================
Port    Direction Description
======= ========= =========================================================
vdd18   supply    1.71 to 1.89 V
vinp    input     ``vfb``, gate only
vinn    input     ``vref``, gate only
strobe  input     1.8 V logic, decides on the rising edge
ib_comp input     0.48 uA sink from the bias block, PMOS diode here
done    input     1.8 V logic, high powers the block down after calibration
out     output    1.8 V logic, high when vinp > vinn, held until the next
                  decision
vss     supply    0 V
======= ========= =========================================================

Results
-------

Testbench ``compoffset``: ``vinp`` is driven through 510 kOhm with 0.4 pF at
the pin, ``vinn`` through 10 kOhm. The bias block supplies ``ib_comp``. The
strobe (100 ps edges, 500 Ohm) is high for 1 us every 2 us. The source on
``vinp`` ramps from -6 mV to +6 mV about VREF over 48 strobes (0.25 mV a
strobe) and back. The offset is the mean of the input at the rising and at the
falling flip of ``out``, and the hysteresis is their difference. The decision
time runs from the strobe edge to ``out`` at the two flips, where the input is
smallest. Kickback is the largest difference between each input pin and its
source. The idle current is the average over one strobe-low phase late in the
run. DONE then rises at 214 us, the strobe stays low, and the powered-down
current is the average from 219 us to 221 us. The device voltage is the largest voltage between any two terminals of any
1.8 V device over the whole run, taken from the device's own vds, vgs and vbs.

Without mismatch (``signoff sim signoff/oriva.toml compoffset --corner
tt,ss_cold,ff_hot``):

========================= ===== ======= ======
Figure                    tt    ss_cold ff_hot
========================= ===== ======= ======
offset_mv                 -0.13 -0.13   -0.13
hysteresis_mv             0.38  0.38    0.38
decision time, worst (ns) 4.9   7.4     3.6
kickback_mv (vfb)         0.045 0.041   0.052
kickback on vref (mV)     0.021 0.012   0.038
idle current (uA)         2.57  2.32    3.02
powered down (uA)         0.002 0.001   0.118
device_max_v (V)          1.827 1.736   1.921
========================= ===== ======= ======

In the top testbench at tt the VDD18 current after DONE fell from 2.63 uA
to 0.25 uA, with the same code (11), 5.2 mV of output error and 258.3 uA in all
(``signoff sim signoff/oriva.toml top --corner tt -j 1``).

The table is from the comparator with its power-down (``signoff sim
signoff/oriva.toml compoffset --corner C -j 1``). Offset, hysteresis, decision
time and idle current are the same as before the power-down within the last
digit shown.

With mismatch, 20 seeds at each corner (``signoff sim signoff/oriva.toml
compoffset --corner C --samples 20``, one run a corner, made before the
power-down was added and not rerun since):

============================ ============= ============= =============
Figure                       tt            ss_cold       ff_hot
============================ ============= ============= =============
offset mean (mV)             0.13          0.16          0.13
offset sigma (mV)            1.15          1.01          1.35
offset range (mV)            -1.63 to 1.87 -1.38 to 1.75 -1.75 to 2.37
offset at VOUT, worst (mV)   12.5          11.7          15.8
hysteresis range (mV)        -0.12 to 0.38 0.38 to 0.63  -0.62 to 0.63
kickback_mv (vfb), worst     0.045         0.041         0.052
idle current (uA)            2.40 to 2.67  2.15 to 2.43  2.84 to 3.11
device_max_v, worst (V)      1.839         1.742         1.937
============================ ============= ============= =============

The sigma stays below the 2 mV of the error budget at every corner, so the
comparator's share at VOUT (offset over the divider ratio of 0.15) is at most
9.0 mV sigma against the 13 mV budgeted. The ramp step quantizes each offset to
0.125 mV. The highest device voltage, 1.937 V in one ff_hot sample, is across
xpsr_qb (VDD18 against a small undershoot of ``qb``), 13 mV below the rating.
Without mismatch the highest at ff_hot is 1.919 V, across the regeneration
devices.

The gain of each stage is estimated from its IR drop and was not measured on
its own. The crossing runs are listed in the Crossings document.

Failures met
------------

The first power-down put an NMOS switch in series with ``ib_comp``. While VDDA
ramped, the bias block's sink was still off and the switch cut the diode away,
so ``ib_comp`` floated up to 2.4 V at ff_hot, above the rating of the switch
(compoffset). A PMOS switch there did not turn on at all at tt, because
``pbias`` sits only 0.7 V above ground and its well is on VDD18. The header
above both mirror devices keeps the diode on ``ib_comp`` at every moment.

The first latch drove a NAND set-reset latch directly. The gate load that each
latch node saw depended on the stored state, and the latch returned the previous
decision for inputs of up to 40 mV. Inverters now buffer both nodes, so the
load is the same whatever the state.

With large latch inputs (W = 4 um, L = 1 um) the channel charge drawn from the
small internal nodes when the tail turned on lifted them to 2.3 to 2.5 V, above
the 1.95 V rating. Coarse time steps first made this look worse than it was,
so the latch was checked with 5 ps steps. The inputs were reduced to
W = 1 um, L = 0.5 um and the internal precharge devices removed, which brought
the peak to 1.6 V at tt.

The output nodes then reached 1.94 V at tt (1.99 V at ff_hot) during reset,
coupled from the node being reset. The delayed reset release, longer reset
devices and 32 fF per node brought the peak to 1.92 V at ff_hot.

With one preamplifier stage of gain 6.5 the offset sigma was 4.88 mV over ten
samples at tt, against 2 mV. The preamplifier alone gave about 1.3 mV, and the
small latch devices the rest. A second stage raised the gain to about 40 and a
first-stage pair of twice the area brought its own part to about 0.9 mV.
Larger latch devices were not used, because of the overvoltage above.

The bench first checked only the latch nodes against the rating. Once every
device was checked, three more faults showed, all from fast edges coupling
through gate-drain capacitance:

- The internal node of each PMOS stack in the NOR set-reset latch floated when
  both devices were off and was lifted to 2.11 V at tt by the gate of the outer
  device. The NOR latch was replaced by the ratioed latch, which has no stacked
  devices, and one output inverter now drives ``out`` from ``qb``.
- The strobe inverters overshot the rail, and ``clkd`` reached 1.97 V at
  ff_hot. 18 fF of MIM on each strobe node fixed this. The latch tail was
  halved to W = 1 um, which reduced the undershoot on ``ls`` at turn-off that
  had put 1.946 V across the regeneration devices at ff_hot.
- In the ratioed latch the falling node drove the other one as low as
  -0.16 V through the gate of its long PMOS, which put 1.96 V across the output
  inverter in some samples at tt. 18 fF of MIM on ``q`` and ``qb`` fixed this.

Every testbench drove the logic nets into ORIVA from an ideal bridge with
0.5 ns edges, and the strobe, DONE and trim buffers took them directly. In
``ifstress`` before the resistors and capacitors above (kit ``buf_4``
drivers, 2 ps step) the first-stage node of those buffers reached 1.961 V at
ff_hot, 100.58 % of the rating (``xbuf_strobe.x3``, gate to source), and
96.85 % at tt and 92.75 % at ss_cold: at the driver's sharp edge the
gate-drain charge of the buffer's first stage lifted its node above VDD18.
Behind the routed search's ``clkdlybuf4s15_1`` the same node reached
1.936 V (99.26 %). The filter above brought it to 1.896 V.

Ratings at the interface buffer
-------------------------------

The top testbench put its worst device voltage on the ``sky130_fd_sc_hd__buf_2``
behind the comparator (``xbuf_cmp``): its gate node ``a_27_47`` at 2.00 V and
its output at -0.10 V at ff_hot, 106.3 % of the 1.95 V rating (101.3 % at tt).

Testbench ``cmpstress`` keeps what surrounds the comparator in the top level:
the bias block, the comparator, the trim DAC, the gmctrl input and the divider
on ``vfb``, all nine interface buffers extracted from the kit's layout with
their wire loads, and the search RTL in d_cosim as in the top testbench, with
VDDA and VDD18 through 1 Ohm. VOUT is a source behind 100 Ohm and 40 pF that
steps between the decisions, so that ``vfb`` sits +5, -5, +1, +3 and -1 mV
about VREF and the comparator output rises, falls, rises on a small input,
holds, and falls on a small input at the LSB, as in the top runs. That front
end is the cell ``oriva_front`` of ``benches/front_circuit.inc``, which
``ifstress`` shares (below), and ``make stress`` plans both benches' stress
measures from it once (``build/stress/front.inc``). ``tests/test_front_circuit.py``
checks that its interface buffers, filters and wire loads are those of
``blocks/oriva.spice``.

At the top testbench's reltol of 5e-3 the bench reproduces the top figures,
and the peak falls at the LSB decision (117.5 us). The transient there steps
about 0.4 ns across an edge whose nodes settle in tens of ps: ``a_27_47`` goes
1.38, 1.89, 1.76, 1.80 V and ``cal_cmp`` 0.23, -0.08, 0.06, -0.03 V on
successive points, the point-to-point sign change of trapezoidal ringing. The
rail stays at 1.800 V. The overshoot is numerical. Worst device voltage
against its rating, ``signoff sim signoff/oriva.toml cmpstress --corner C
--at reltol_run=R`` (schematic blocks, buffers extracted):

====== ===================== ======= ============================
reltol tt                    ss_cold ff_hot
====== ===================== ======= ============================
5e-3   100.95 (buffer)       95.52   106.26 (buffer)
2e-3   95.97                 90.40   99.16
1e-3   94.25                 89.89   99.07
5e-4   94.36                 90.61   99.03
1e-4   94.55                 90.75   99.07
====== ===================== ======= ============================

tt also read 95.34 at 2.5e-3, 94.48 at 2.5e-4, 94.44 at 2e-4 and 94.56 at
5e-5. Halving 1e-3 moves the figure by at most 0.72 points (ss_cold). At 1e-3 the
buffer's gate node peaks at 1.838 V (tt), 1.753 V (ss_cold) and 1.920 V
(ff_hot), 30 to 45 mV above VDD18, at the rising ``cmp`` edge on the small
input (91.5 us). That peak holds from 1e-3 down to 1e-4, so it is real; its
waveform was not examined. The worst device at ff_hot is ``xpsr_q`` of the
ratioed latch (gate to source, ``qb`` a little below ground) at 99.07 %, the
buffer at 98.4 %. The bench's default is now 1e-3,
and ``signoff sim signoff/oriva.toml cmpstress --corner C`` at each corner
gave the same figures as the 1e-3 row, with code 9 and about 27,800 time
points. With the power-down on DONE the ff_hot run reads 99.07 % again, on
``xpsr_q``, with code 9.

A top run at 1e-3 takes about three times as long as at 5e-3, so the top
testbench stays at 5e-3 and damps the trapezoidal rule instead (``xmu`` 0.35,
top note, Trapezoidal damping). You set the damping of this bench with ``--at
xmu_run=X`` (0.5, undamped, by default). At 5e-3 and 0.35 it reads 94.39 % at
tt and 98.53 % at ff_hot.

Edge into the interface buffer
------------------------------

In the clean-clone CI of d5de601 (the calibration snapshot made again with
the VCO's start hold), ``top`` at ff_hot read 100.908 % of the rating,
``xbuf_cmp.x0`` gate to drain, and failed the ratings row, which the CI runs
before had met at 99.2 to 99.4 %. Two copies of that run's deck cut at 110 us
(ngspice, this machine) showed the cause: at the bit-2 decision (104.5 us) the
buffer's gate node ``a_27_47`` peaked at 1.914 V and its output ``cal_cmp``
dipped to -0.038 V, while the rail inside the circuit stayed between 1.8896
and 1.8900 V and the comparator's output ``cmp`` between -0.0001 and
1.8919 V. The buffer's own first stage lifted its node above the rail at the
latch's fast edge, as the inner-rail study below had found for the kit cells
at a 0.5 ns edge. A 10 pF capacitor on VDD18 in the same deck moved the peak
to 1.932 V, so the rail was not the path.

The comparator's output now reaches the buffer through 40 kOhm of res_high_po
and 32 fF of MIM (about 1.4 ns with the buffer's input); the search reads
``cal_cmp`` about 1 us after the strobe, so the delay costs nothing. The same
110 us slice on the new netlist (``signoff sim signoff/oriva.toml top --corner
ff_hot --at tend=110u -j 1``; the figures that need DONE are not measured)
read the buffer's gate node at 1.8953 V at most and its gate to drain at
1.8953 V (97.2 %); the worst device of the slice is now the comparator's
``xn2inn``, drain to bulk, at 99.199 %. ``cmpstress`` carries the same
resistor and capacitor; it was not run again.

Logic edges into the interface buffers
--------------------------------------

The strobe, DONE and the five trim bits reach their interface buffers
(``xbuf_strobe``, ``xbuf_done``, ``xbuf_trim4`` to ``xbuf_trim0``) through
40 kOhm of res_high_po and 32 fF of MIM each, as the comparator's output
reaches ``xbuf_cmp``: about 1.4 ns with the buffer's input, whatever cell
drives the net. The search moves these nets at most once in its 1 us cycle
and strobes 32 cycles after a trim bit changes, so the delay costs nothing.

Testbench ``ifstress`` (own row ``interface_ratings``, at most 100 %) runs
the front end of ``cmpstress`` (``benches/front_circuit.inc``, wired as in
``blocks/oriva.spice``) with every logic net into it driven by a kit
``buf_4`` on VDD18, fed a 0.2 ns edge, with 10 fF of route; ``cal_cmp`` and
``cal_ready`` each drive the routed search's input cell,
``clkdlybuf4s15_1``. All of these cells are extracted from the kit's layout
with capacitance only. From the operating point the strobe rises twice and
the trim bits and DONE rise and fall once within 200 ns, at a fixed 2 ps
step. ``vfb`` sits 5 mV below VREF, so both decisions are low; the
comparator's output edge into ``xbuf_cmp`` is left to the top testbenches.
Its stress measure covers the 440 devices of the front end, not the driving
cells. ``signoff sim signoff/oriva.toml ifstress --corner C``:

============================= ============== ============== ==============
Figure                        tt             ss_cold        ff_hot
============================= ============== ============== ==============
worst device (% of rating)    94.30          89.41          99.13
worst device                  xcomp.xpcopy   xcomp.xpcopy   xcomp.xpcopy
buffer first-stage node (V)   1.806          1.724          1.896
============================= ============== ============== ==============

The worst device is the comparator's bias copy ``xpcopy``, drain to bulk,
which read the same without the resistors and capacitors (99.13 % at
ff_hot). The buffers' first-stage nodes stay within 14 mV of VDD18. At ff_hot
with the routed search's own output cell, ``clkdlybuf4s15_1``, in place of
the ``buf_4`` (a copy of the bench, not kept) the front end read 99.12 %,
the same device. At a 1 ps step (``--at tstep_run=1p``, 200,060 time
points) ff_hot read 99.125 %, as at 2 ps, and every buffer node within
0.1 mV of its 2 ps figure.

Open
----

At ff_hot the comparator's worst device is 0.9 % below its rating on the
cmpstress testbench without mismatch. With 20 mismatch seeds (``signoff sim
signoff/oriva.toml cmpstress --corner ff_hot --samples 20``, reltol 1e-3) it
read 98.46 to 99.40 %, mostly ``xpsr_q``, and the buffer at most 98.62 %. The
divider's mismatch moved ``vfb`` by up to 9 mV in those seeds, so not every
seed made the small-input decisions, and one (code 0) never switched the
buffer. The margin is under 1 %; tt and ss_cold were not run with mismatch.

Inner rails, tried and taken out (V4 of the review of the calibrated circuit)
-----------------------------------------------------------------------------

To find the cause of the peaks above VDD18 at ff_hot and leave 3 % margin, a
version of this comparator was built on branch ``comp-margin`` (commits
33528a6, 8de2ebf and 3328d74, whose note holds the full study). Every node of
the comparator and of the buffers around it that left the rails at ff_hot was
written out from ``cmpstress`` and rerun damped, with Gear and at 1e-4. The
peaks did not move with the integrator, except 8 mV on ``set``, so they are
circuit behaviour: the channel charge and gate-drain coupling of the latch's
reset and tail (``lo_p`` and ``lo_n`` 31 mV above VDD18, ``ls`` 18 mV below
ground), the falling node of the ratioed latch pulling the other 34 to 42 mV
below ground, the strobe inverters 10 mV beyond their rails, DONE lifting
``bsource`` 25 mV, and the kit ``buf_2`` cells, whose own first stage couples
22 mV above VDD18 and 10 mV below ground into their outputs at a 0.5 ns input
edge. Neither the strobe's feedthrough nor the 3.3 V domain lifted a node.

That version ran the strobe buffer, the latch, the logic and the second-stage
loads between inner rails 31 to 40 mV inside VDD18 and ground (res_high_po
drops set by a 0.44 uA bleed, 3.2 pF of MIM on each rail), filtered the strobe
and DONE through res_high_po and MIM (8 ns and 16 ns), slowed ``out`` to about
20 ns and put the bias mirror's wells on ``bsource``. On its own benches it
met its rows: ``compoffset`` without mismatch gave an offset of 0.000 mV at
every corner, a hysteresis of 0.63 mV, decision times of 21 to 45 ns and a
kickback of 0.048 mV, and with 20 seeds at ff_hot a sigma of 0.85 mV.
``cmpstress`` read 98.06 % at ff_hot under all three integrators, with the
comparator at 96.93 % and the rest set by the trim, strobe and DONE buffers,
which are kit cells on VDD18.

In the calibration testbench (``signoff sim signoff/oriva.toml top --corner C
-j 1``, reltol 1e-3, merged on main before this section), its decisions went
wrong although the output had settled at every strobe (``decision_settle_mv``
0.58 mV at tt and 0.56 mV at ff_hot). At tt the search rejected the LSB with
VOUT at 7.992 V, 8 mV below 8.00 V, and ended on code 10 with a 24.7 mV
error; at ff_hot it kept bit 3 with VOUT at 8.045 V and the LSB at 8.079 V,
and ended on code 9 with a 94.6 mV error, against codes 11 and 6 and errors of
7.3 and 7.0 mV with the comparator above. The threshold in that testbench
therefore lay several millivolts from VREF at ``vfb``, of opposite sign at tt
and ff_hot. ``compoffset`` strobes every 2 us and ``cmpstress`` every 13 us
from power-up, while the calibration strobes every 33 us from the settled
snapshot, which was written before the inner rails existed, so their nodes
start from the operating point. Which of these differences moves the
threshold was not found. The version was taken out and the comparator above
is the one in the product, so the margin row stays open (``signoff/pending``,
``ratings_margin``).
