Comparator
==========

Design
------

The comparator runs on VDD18 with 1.8 V devices only. A resistively loaded
NMOS preamplifier (nfet_01v8, W = 12 um, L = 2 um, 0.48 uA a side, loads of
562 kOhm res_high_po) gives a gain of about 6.5 and isolates the 510 kOhm
``vfb`` node from the latch. Its tail is two copies of an NMOS diode fed from
the PMOS diode on ``ib_comp``, so the tail tracks VREF / R_u and the IR drop
across the loads does not depend on the resistor corner.

A StrongARM latch follows, clocked through a two-inverter buffer on
``strobe``. The reset of the output nodes is released two inverters later than
the tail turns on, and each output node carries 32 fF of MIM, so that neither
the channel charge of the latch devices nor the reset coupling lifts a node far
above VDD18. Inverters buffer both latch outputs into a NOR set-reset latch,
which holds ``out`` from one decision to the next. ``out`` is high when
``vinp`` is above ``vinn``.

With ``strobe`` low the latch draws no current, so the idle current is the
preamplifier and its bias chain, about 2 uA.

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
out     output    1.8 V logic, high when vinp > vinn, held until the next
                  decision
vss     supply    0 V
======= ========= =========================================================

Results
-------

Testbench ``compoffset``: ``vinp`` is driven through 510 kOhm with 0.4 pF at
the pin, ``vinn`` through 10 kOhm. The bias block supplies ``ib_comp``. The
strobe (100 ps edges, 500 Ohm) is high for 1 us every 2 us. The source on
``vinp`` ramps from -10 mV to +10 mV about VREF over 80 strobes (0.25 mV a
strobe) and back. The offset is the mean of the input at the rising and at the
falling flip of ``out``, and the hysteresis is their difference. Kickback is
the largest difference between each input pin and its source over the whole
run. The idle current is the average over one strobe-low phase late in the run.

============================ ======= ======= =======
Figure                       tt      ss_cold ff_hot
============================ ======= ======= =======
offset_mv (no mismatch)      0.88    0.38    0.88
hysteresis_mv                -1.12   -0.62   -1.12
kickback_mv (vfb)            0.28    0.20    0.39
kickback on vref (mV)        0.80    0.55    1.20
idle current (uA)            2.01    1.81    2.43
highest latch node (V)       1.826   1.730   1.916
============================ ======= ======= =======

Ten mismatch samples at tt (``signoff sim ... compoffset --corner tt
--samples 10``) gave offsets from -5.50 mV to +8.50 mV, a mean of 2.6 mV and a
sigma of 4.88 mV. This misses the 2 mV budget. A separate operating-point check
of the preamplifier alone over eight seeds gave an input offset sigma of about
1.3 mV and a gain of 6.0 to 6.6, so most of the offset comes from the latch
(W = 1 um, L = 0.5 um input pair and regeneration devices), referred through a
gain of only about 6.5. The hysteresis ranged from -3.6 mV to -0.6 mV over the
samples.

The ss_cold run was made with the final netlist. The highest latch node at
ff_hot is 1.916 V against the 1.95 V rating of the 1.8 V devices, which leaves
little margin.

Failures met
------------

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

Open
----

The offset sigma is 2.4 times its budget. The next step is a larger latch input
pair and regeneration devices, with the internal nodes precharged in a way that
keeps them within the rating, or a second preamplifier stage. The offset mean of
2.6 mV over ten samples is within the spread of such a small set. No mismatch
run was made at ss_cold or ff_hot, and the crossings named in the specification
were not run.
