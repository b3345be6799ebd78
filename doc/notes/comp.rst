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
resistor corner. A 200 fF MIM on the tail mirror slows the tails' turn-on while
the bias block starts.

A StrongARM latch follows, clocked through two inverters on ``strobe``. The
reset of the output nodes is released two inverters after the tail turns on,
and each output node carries 32 fF of MIM. Inverters buffer both latch outputs
into a ratioed set-reset latch, two cross-coupled inverters with weak PMOS
devices that an NMOS on ``set`` or ``reset`` overdrives. It holds ``out`` from
one decision to the next. ``out`` is high when ``vinp`` is above ``vinn``.

The strobe buffer, the latch, the set-reset latch, the output inverter and the
second-stage loads run between two inner rails, ``vdd_inner`` and
``vss_inner``. Each sits 31 to 40 mV inside VDD18 or ground. A bleed of about
0.44 uA from ``vdd_inner`` to ``vss_inner`` through 4 MOhm sets the drop across
the lower resistor, and the bleed plus the second stage's 0.48 uA set the drop
across the upper one, so both drops are resistor ratios at every corner. A
3.2 pF MIM holds each inner rail. The fast edges of the latch and the logic
couple peaks of up to about 35 mV above ``vdd_inner`` and 52 mV below
``vss_inner``, and the inner rails keep those peaks between ground and VDD18
(see Ratings below). The first stage and the tails stay on VDD18 and ground, because
the inner rails move inwards by up to 0.12 V in a decision and would couple
that into ``vfb``.

``strobe`` and ``done`` reach the gates through a res_high_po resistor and a
MIM capacitor each, which delay the strobe by 8 ns and DONE by 16 ns at tt. The
output inverter drives ``out`` through 0.6 MOhm and 18 fF, so ``out`` follows
the set-reset latch about 22 ns later at tt with the 20 fF wire of the top
level. The search reads ``cmp`` on the edge that ends the strobe, 1 us after it
rises, so the slower decision costs nothing.

With ``strobe`` low the latch draws no current, so the idle current is that of
the two stages, their bias chain and the bleed, about 3.0 uA at tt. After
calibration ``done`` powers the block down. A PMOS header above the bias mirror
opens, so the bias block's 0.48 uA sink pulls ``ib_comp`` to ground and stops,
an NMOS grounds the tail mirror, and a PMOS switch opens the bleed. The header
sits above both mirror devices rather than in series with ``ib_comp``, so the
diode still clamps ``ib_comp`` while the bias block starts. The two mirror
PMOS devices sit in a well on their own source, ``bsource``. The block contains
42 MOS devices, 22 resistor segments and 15 MIM capacitors.

Ports
-----

======= ========= =========================================================
Port    Direction Description
======= ========= =========================================================
vdd18   supply    1.71 to 1.89 V
vinp    input     ``vfb``, gate only
vinn    input     ``vref``, gate only
strobe  input     1.8 V logic, decides on the rising edge, through a filter
ib_comp input     0.48 uA sink from the bias block, PMOS diode here
done    input     1.8 V logic, high powers the block down after calibration
out     output    logic level between the inner rails, high when
                  vinp > vinn, valid 21 to 45 ns after the strobe edge,
                  held until the next decision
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
current is the average from 219 us to 221 us. The device voltage is the largest
voltage between any two terminals of any 1.8 V device over the whole run, taken
from the device's own vds, vgs and vbs.

Without mismatch (``signoff sim signoff/oriva.toml compoffset --corner C -j 1``
at each corner):

========================= ====== ======= ======
Figure                    tt     ss_cold ff_hot
========================= ====== ======= ======
offset_mv                 -0.000 -0.000  -0.000
hysteresis_mv             0.63   0.64    0.63
decision time, up (ns)    27.8   38.8    20.9
decision time, down (ns)  31.6   45.1    24.0
kickback_mv (vfb)         0.043  0.040   0.048
kickback on vref (mV)     0.017  0.009   0.030
idle current (uA)         3.00   2.69    3.53
powered down (uA)         0.002  0.001   0.122
device_max_v (V)          1.8002 1.7102  1.8902
========================= ====== ======= ======

The input ramp steps 0.25 mV, so the offset and the hysteresis are quantized
to half and a whole step. Before the inner rails and the filters the same runs
gave a hysteresis of 0.38 mV, a worst decision time of 4.9, 7.4 and 3.6 ns, a
kickback of 0.045, 0.041 and 0.052 mV on ``vfb``, an idle current of 2.57, 2.32
and 3.02 uA and a device voltage of 1.827, 1.736 and 1.921 V. The bleed adds
0.37 to 0.51 uA to the idle current. The highest device voltage is now on
``xn2inn`` at every corner, with its gate ``stage1n`` 0.2 mV above VDD18 at
ff_hot. Before the 200 fF on the tail mirror that peak, then 0.5 mV, sat at the
start-up of the bias block.

With mismatch, 20 seeds at ff_hot (``signoff sim signoff/oriva.toml compoffset
--corner ff_hot --samples 20 -j 2``):

============================ =============
Figure                       ff_hot
============================ =============
offset mean (mV)             -0.03
offset sigma (mV)            0.85
offset range (mV)            -2.00 to 1.12
offset at VOUT, worst (mV)   13.3
hysteresis range (mV)        0.13 to 0.88
kickback_mv (vfb), worst     0.049
idle current (uA)            3.37 to 3.64
powered down (uA)            0.11 to 0.15
device_max_v, worst (V)      1.8903
============================ =============

The sigma stays below the 2 mV of the error budget, so the comparator's share
at VOUT (offset over the divider ratio of 0.15) is 5.7 mV sigma against the
13 mV budgeted. tt and ss_cold were not run with mismatch after this change.
Before it, 20 seeds a corner gave a sigma of 1.15 mV at tt, 1.01 mV at ss_cold
and 1.35 mV at ff_hot on the comparator without its power-down.

The threshold deck of the model (``benches/model/comp.sp``, which reads ``out``
0.1 us after the strobe with a 2 ns maximum step) was run on a copy of itself
with this comparator and gave -0.0098 mV at tt, ss_cold and ff_hot, the same
as before the change. At ss_cold with 20 uV at the input ``out`` crossed half
rail 45 ns after the strobe. That deck's comment that the decision settles
within 15 ns now reads low, and the deck was not changed here.

The gain of each stage is estimated from its IR drop and was not measured on
its own. The crossing runs are listed in the Crossings document.

Ratings
-------

Testbench ``cmpstress`` keeps what surrounds the comparator in the top level:
the bias block, the comparator, the trim DAC, the gmctrl input and the divider
on ``vfb``, all nine interface buffers extracted from the kit's layout with
their wire loads, and the search RTL in d_cosim as in the top testbench, with
VDDA and VDD18 through 1 Ohm. VOUT is a source behind 100 Ohm and 40 pF that
steps between the decisions, so that ``vfb`` sits +5, -5, +1, +3 and -1 mV
about VREF and the comparator output rises, falls, rises on a small input,
holds, and falls on a small input at the LSB, as in the top runs. Its stress
measure is planned by ``make stress`` from the front-end cell of the bench and
covers all 387 devices of that cell, the buffers included. The bench runs at
a reltol of 1e-3 (top note) and takes about 27,900 time points.

You select the integrator with ``--at xmu_run=X`` (trapezoidal damping, 0.5 by
default) or ``--at gear_run=1``, and ``--at waves_run=1`` writes the nodes of
the comparator and of its buffers to ``waves.raw`` in the run folder.

Causes
~~~~~~

Before this change the bench read 99.07 % at ff_hot, on ``xpsr_q``. Every node
of the comparator and of the buffers around it that left the rails at ff_hot
was written out from a copy of that run, and the run was repeated with the
trapezoidal rule damped (xmu 0.35), with Gear and with a reltol of 1e-4. Peaks
beyond VDD18 (positive) or below ground (negative), in mV:

=========================== =========== =========== =========== ===========
Node                        trap 0.5    trap 0.35   Gear        1e-4
=========================== =========== =========== =========== ===========
``lo_p``, ``lo_n``          +31, -19    +32, -18    +32, -19    +32, -20
``qb``                      -42         -41         -40         -42
``q``                       -34         -33         -34         -35
``ls``, ``lx``, ``ly``      -18         -17         -18         -19
strobe inverter outputs     +11, -11    +11, -10    +11, -11    +11, -12
``set``                     +8.1        +0.9        +1.0        +1.0
``bsource`` at DONE         +24.6       +24.4       +24.7       +24.7
``ib_comp`` after DONE      -3.3        -3.0        -3.9        -3.3
``strobe``                  +22.8       +22.0       +22.9       +24.0
``done``                    -9.1        -7.7        -10.1       -11.2
``a_27_47`` of ``xbuf_cmp`` +29.9       +25.7       +29.3       +31.9
``cal_cmp``                 +14.7, -13  +19.4, -11  +19.1, -15  +23.4, -19
``trim4``                   +22.5, -11  +20.6, -9   +22.3, -10  +23.6, -12
=========================== =========== =========== =========== ===========

The strobe inverter outputs are ``clkb``, ``clk``, ``clkdb`` and ``clkd``, and
``strobe``, ``done`` and ``trim4`` are outputs of kit buffers.

Only ``set`` depends on the integrator, so its 8 mV is trapezoidal ringing and
the rest is circuit behaviour. A copy of the comparator alone between the same
extracted buffers, run with a 50 ps maximum step, gave the same peaks within a
few millivolts. The causes are these:

- At the reset the node being reset rises, and the cross-coupled PMOS of the
  held node turns off. Its channel charge and gate-drain capacitance lift the
  held node 31 mV above VDD18.
- When the tail turns off, its channel charge pulls ``ls``, ``lx``, ``ly`` and
  the low output node about 18 mV below ground.
- In the set-reset latch the falling node drives the other one, which sits at
  ground on an NMOS that is turning off, 34 to 42 mV below ground through the
  gate of its long PMOS.
- Each strobe inverter's output is kicked 10 mV beyond its rail through the
  gate-drain capacitance of its own devices at the start of each edge.
- DONE lifts ``bsource`` 25 mV through the header's gate-drain capacitance.
  After DONE ``bsource`` falls about 0.9 V through the mirror PMOS devices,
  and their gate capacitance pulls ``ib_comp`` 3 mV below ground, where the
  bias block's sink conducts only weakly.
- The kit's ``buf_2`` cells overshoot by themselves. Their first stage
  switches in about 0.1 ns and couples into the output through the output
  devices' gate-drain capacitance, 22 mV above VDD18 and 10 mV below ground
  for a 0.5 ns input edge. The strobe and DONE buffers put those peaks on the
  comparator's gates.
- The output edge of the comparator, under 1 ns, couples the internal node of
  ``xbuf_cmp`` 30 mV above VDD18 in the same way.

Neither the strobe's feedthrough nor the 3.3 V domain lifts a node. VDD18 stays
within 0.4 mV below 1.890 V and never above it, and every peak lines up with an
edge of the comparator or of a buffer.

Fix
~~~

Four changes remove or absorb every peak above:

- The inner rails hold the strobe buffer, the latch and the logic about 35 mV
  inside the outer rails, so the peaks of the latch, the set-reset latch and
  the strobe inverters stay between ground and VDD18.
- ``strobe`` and ``done`` pass through a resistor and a capacitor, so the
  buffers' peaks of 22 mV and -9 mV reach the gates as 0.5 mV and -0.03 mV.
- ``out`` is slowed to about 20 ns, which leaves ``a_27_47`` in ``xbuf_cmp``
  0.3 mV above VDD18.
- The bias mirror PMOS devices sit in a well on ``bsource``, so no device
  has ``ib_comp`` against VDD18. ``ib_comp`` now falls to -34 mV after DONE,
  because the wells' junction capacitance adds to the coupling from
  ``bsource``, and that stays far inside every rating.

Worst device against its rating, ``signoff sim signoff/oriva.toml cmpstress
--corner C -j 1`` with nothing, ``--at xmu_run=0.35`` or ``--at gear_run=1``:

======= ========= ========= ================ ========== ========
Corner  Rule      Bench (%) Worst device     Comparator xbuf_cmp
                            and pair         (%)        (%)
======= ========= ========= ================ ========== ========
tt      trap 0.5  93.77     xbuf_trim4.x4 ds 92.32      92.40
tt      trap 0.35 93.76     xbuf_trim4.x4 ds 92.32      92.39
tt      Gear      93.73     xbuf_trim4.x5 ds 92.32      92.38
ss_cold trap 0.5  89.67     xbuf_trim4.x5 ds 87.70      88.64
ss_cold trap 0.35 89.72     xbuf_trim4.x5 ds 87.70      88.15
ss_cold Gear      90.23     xbuf_trim3.x5 ds 87.70      88.10
ff_hot  trap 0.5  98.06     xbuf_trim4.x4 ds 96.93      96.96
ff_hot  trap 0.35 98.02     xbuf_trim3.x4 ds 96.93      96.96
ff_hot  Gear      98.06     xbuf_trim3.x4 ds 96.93      96.94
======= ========= ========= ================ ========== ========

``x4`` is the output NMOS of a buffer, so its drain to source is the buffer
output against ground, and ``x5`` is the first-stage NMOS, so its drain to
source is the internal node ``a_27_47`` against ground.

Every run ends on code 9, as before. At ff_hot the comparator's worst pair is
the gate to body of ``xnclk1``, with ``strobe_filtered`` at 1.8901 V, and that
of ``xbuf_cmp`` is the drain to source of ``x4``, with ``cal_cmp`` at 1.8906 V.
The nodes on the inner rails stay at least 4.1 mV below VDD18 and 7.7 mV above
ground at ff_hot. Measured against the inner
rails, the largest peaks are 34 mV above ``vdd_inner`` (``set`` at tt) and
52 mV below ``vss_inner`` (``qb`` at ff_hot, while ``vss_inner`` has risen by
0.12 V). The inner rails sit at:

========================== ====== ======= ======
Figure                     tt     ss_cold ff_hot
========================== ====== ======= ======
``vdd_inner`` drop (mV)    37.3   35.6    40.3
``vss_inner`` (mV)         33.2   31.5    37.3
lowest ``vdd_inner`` (V)   1.703  1.622   1.765
highest ``vss_inner`` (mV) 122    111     156
========================== ====== ======= ======

These come from the runs with ``--at waves_run=1``.

With 20 mismatch seeds (``signoff sim signoff/oriva.toml cmpstress --corner
ff_hot --samples 20 -j 3``) the bench read 97.996 to 98.242 %. The comparator
read 96.930 to 96.932 % in every seed, on ``xnclk1``. ``xbuf_cmp`` read 96.92 to
96.96 % in 16 seeds and 97.03, 97.17, 97.62 and 98.24 % in the other four, on
its output ``cal_cmp``. In seed 11, the worst, ``cal_cmp`` falls to -25.7 mV and
then alternates in sign from one time point to the next (+26, -16, +11, -5 mV),
which is trapezoidal ringing. The deck of that seed, rerun with
``gear_run=1``, reads 96.96 % for ``xbuf_cmp``.

Ratings floor at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~

The bench cannot reach 97 % at ff_hot. VDD18 alone puts 1.890 V, 96.92 % of
1.95 V, across any 1.8 V device with one terminal at ground and another at
VDD18, so 97 % leaves 1.5 mV of overshoot for every node of all 387 devices.
The output of each trim buffer (``xbuf_trim4`` and the others) reaches
1.912 V at ff_hot under every integrator, so ``x4``, its output NMOS, has
1.912 V from drain to source, 98.06 %. The strobe buffer reaches 98.01 % on
the same pair and the DONE buffer 97.85 % on its internal node. These peaks come from the buffers' own
stages and their loads, which are the trim DAC, the wiring of the top level and
the search's 0.5 ns edges. Nothing in the comparator reaches them, so 98.0 to
98.1 % is the best that the bench can read at ff_hot while those buffers are
kit ``buf_2`` cells on VDD18. tt (rail alone 92.3 %) and ss_cold (87.7 %) meet
97 % with margin.

Open
----

At ff_hot the comparator itself stays below 96.94 % and ``xbuf_cmp`` below
96.97 % under Gear and the damped trapezoidal rule, while the bench reads
98.0 to 98.2 %, set by the trim, strobe and DONE buffers. Under the undamped
rule ``xbuf_cmp`` reads up to 98.24 % in one of 20 seeds from trapezoidal
ringing on its output. tt and ss_cold were not run with mismatch in
``cmpstress``.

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

The following attempts were made to bring ``cmpstress`` to 97 % at ff_hot.

Slow edges everywhere. Every clock and logic gate was fed through a resistor
and a capacitor, the tail and the reset were driven from filtered strobe
copies, and a PMOS equalized ``lo_p`` and ``lo_n`` during reset. In a stand-alone
copy of the comparator between the extracted buffers at ff_hot, with a 50 ps
maximum step, every comparator node stayed within 0.65 mV of the rails and the
output of ``xbuf_cmp`` within 1.1 mV. The equalizer,
though, brought both latch nodes to mid-rail, so ``set`` and ``reset`` rose
together and the set-reset latch lost the decision until the inverters were
skewed. The slow tail and the late reset also let the input pair collapse
before the latch decided, and the latch then took about 10 ns to resolve. In a
copy of the model's threshold deck, whose maximum step is 2 ns, the threshold
moved to +5.6 mV at tt, +6.3 mV at ff_hot and -1.4 mV at ss_cold (+0.01 mV with
a 50 ps step). The decision was too weak for the coarse steps of the model and
top testbenches, and the approach was dropped. The strobe, DONE and output
filters were kept.

Inner rails for the whole block. The preamplifier, its tails and the latch ran
between the inner rails, whose drop the preamplifier's own current set. In
the stand-alone copy, one capacitor across the two inner rails lifted
``vdd_inner`` 41 mV above VDD18
whenever the latch dumped its charge into ``vss_inner``, so each inner rail
got its own capacitor to ground. ``cmpstress`` at ff_hot then read 98.06 % (the
trim buffers), with the comparator at 97.09 % on the gate to body of
``xpbias`` (``ib_comp`` 3.3 mV below ground after DONE) and ``xbuf_cmp`` at
97.89 % under the undamped rule (ringing on ``cal_cmp``, -0.11 mV under Gear).
An NMOS that grounded ``ib_comp`` on DONE made the mirror discharge faster and
read 97.17 %. The mirror wells on ``bsource`` brought the comparator to
96.93 %. ``compoffset`` at tt then gave 3.4 mV of kickback on ``vfb`` and
1.8 mV on ``vref``, because the inner rails move 0.1 V in a decision and the
tails coupled that into the input pair.

Preamplifier on the outer rails. With the preamplifier and its tails back on
VDD18 and ground and a switched bleed for the inner rails, the kickback went
back to 0.043 mV, but ``compoffset`` at ff_hot read 1.9014 V across ``xn2inp``.
While the bias block starts, the second-stage devices turn on and draw their
channel charge, and ``outn`` rose 11 mV above VDD18 on its 1.12 MOhm loads. All
four preamplifier loads on ``vdd_inner`` removed that peak but brought 0.76 mV
of kickback at tt. The second-stage loads alone on ``vdd_inner`` kept 0.043 mV
and left 1.8906 V, on ``xphead``, whose gate shared the DONE filter with the
bleed switch and took the dips of ``vdd_inner`` from the switch's gate
capacitance. The bleed switch now has its own filter. The last 0.6 mV, the
first-stage output at the bias start-up, fell to 0.2 mV with 200 fF on the tail
mirror.
