Pump
====

Design
------

The pump is a nine-stage Dickson chain of ten diode-connected pfet_g5v0d10v5
devices (W 2 um, L 0.7 um) from VDDA to vpump. Each diode sits in its own
n-well with two 4 um bulk switches, cross-coupled so that the well follows the
higher of the diode's two nodes. Nodes 1 to 9 carry 1.0 pF each. Stages 1 to 3
use one cap_mim_m3_1, and stages 4 to 9 use a cap_mim_m3_1 half and a
cap_mim_m3_2 half of 2.0 pF in series, with the middle plates m4 to m9 between
them. Stages 1 to 3 use one 22.2 um plate. Each 2.0 pF half of stages 4 to 9
is two plates in parallel, 22.4 um for the cap_mim_m3_1 below and 22.0 um for
the cap_mim_m3_2 above (2.04 pF and 1.97 pF, 1.00 pF in series). The bottom
plates of odd nodes are on phase A and those of even nodes on phase B.

Each middle plate is tied to a lower pump node of its own clock phase, whose
mean lies near the plate's capacitive share: m4 and m6 to n2, m5 and m7 to n3,
m8 to n4, and m9 through two equal ties to n3 and to n5, since no single node
of its phase lies near its share. Each tie is five res_high_po bars of 158 kOhm
in series (790 kOhm). The plate and its tie node swing together with the
clock, so a tie carries only the small difference of the two swings, and no
DC current except the 0.8 uA that flows from n5 to n3 through the two ties of
m9. A tie and the plate's 8 pF form a 6 us time constant.

The ties are res_high_po because its model keeps the resistance above 99 % of
its zero-bias value at any voltage. The first ties, a res_xhigh_po string from
vpump with taps at each plate's share, could hold a false solution of that
model (see the design failures below).

The clock is split by two cross-coupled NOR gates on vdrv and buffered by two
inverters per phase (final stage 8 um NMOS and 16 um PMOS). The non-overlap is
taken from the NOR outputs, so the plate edges nearly meet and last about
0.5 ns. The clock input presents about 10 fF (from an AC run at tt).

The diode length sets the pump strength. It was chosen so that the pump gives
12 uA at 8.72 V with a 10.5 MHz clock at tt.

Two small MIM capacitors couple the end wells to their moving node (9.5 fF
from n1 to the first well, 11 fF from n9 to the last well). These diodes have
one terminal on a fixed rail, so their wells would otherwise float across the
whole threshold window of the bulk switches. The first coupler is already the
smallest plate the kit draws, so the first n-well is drawn 50 um2 larger
(6 fF more to the substrate) to balance its two edges.

The schematic carries no wire loads. Bottom-plate, well and routing
capacitance come from the extracted layout, so simulate the extracted pump
wherever these matter.

Results
-------

The pumpchar testbench clocks the pump at 10.5 MHz through 2 kOhm with 1 ns
edges, from an ideal-enough vdrv of min(VDDA - 50 mV, 3.1 V). One pump drives
the filter, the divider and a 10 uA load. Three more pumps are held at 8.72 V
and 7.72 V, and at 8.72 V with a 14 MHz clock. R_o comes from the two held
outputs, V_oc from the Thevenin line, and the settled frequency for 12 uA at
8.72 V from the two clocks. Every run starts near the settled node voltages
and averages over nine periods after 2 us. The table below was taken on the
first schematic, with its estimated wire loads.

=============================  ==========  ==========  ==========
Figure (pumpchar)              tt          ss_cold     ff_hot
=============================  ==========  ==========  ==========
Current at 8.72 V, 10.5 MHz    11.94 uA    9.73 uA     12.32 uA
R_o at 10.5 MHz                0.858 MOhm  0.781 MOhm  0.956 MOhm
Open-circuit voltage           18.96 V     16.33 V     20.50 V
vpump at 12 uA, 10.5 MHz       8.67 V      6.95 V      9.03 V
Settled clock for 12 uA        10.57 MHz   14.42 MHz   10.11 MHz
vdrv current (loaded pump)     126 uA      107 uA      130 uA
VDDA current (loaded pump)     11.9 uA     9.8 uA      12.3 uA
Worst forward bias into well   0.335 V     0.287 V     0.337 V
Worst diode or switch voltage  4.23 V      4.04 V      4.21 V
Worst capacitor plate voltage  4.05 V      4.01 V      4.07 V
Top node peak                  10.74 V     10.61 V     10.68 V
Ripple at vout, one period     0.114 mV    0.069 mV    0.167 mV
=============================  ==========  ==========  ==========

The loaded pump runs at 10.5 MHz at every corner, so at ss_cold it sits below
its settled point and its ripple and stress figures are for that clock.

One run outside the testbenches put the pump on the real drvreg at tt (vpump
held at 8.72 V). It gave 12.0 uA, vdrv 3.101 V on average with 3.090 V to
3.121 V of ripple, and 144 uA from VDDA for pump, drivers and regulator. A
second run at ff_hot with a 4 MHz clock, the light-load case, gave at most
4.33 V across a diode or switch, 0.37 V of forward well bias, and 11.0 V on
the top well.

Schematic repairs
-----------------

Two faults of the first schematic were repaired before layout. The kit's Magic
MIM generator clamps a plate to 30 um a side, so the 31.5 um halves of stages
4 to 9 could not be drawn. Each half is now two 22.2 um plates in parallel
(2.005 pF against 2.008 pF). The middle plates had no DC path of their own and
were held only by the simulator's global shunt, so the bias string above was
added.

The table compares the pumpchar testbench before and after both repairs
(``signoff sim signoff/oriva.toml pumpchar --corner tt`` and ``--corner
ff_hot``, schematic of the pump, filter and divider, with the global shunt of
the models configuration still present).

=============================  ==========  ==========  ==========  ==========
Figure (pumpchar)              tt before   tt after    ff before   ff after
=============================  ==========  ==========  ==========  ==========
Current at 8.72 V, 10.5 MHz    11.94 uA    11.48 uA    12.32 uA    11.78 uA
R_o at 10.5 MHz                0.858 MOhm  0.825 MOhm  0.956 MOhm  0.910 MOhm
Settled clock for 12 uA        10.57 MHz   11.17 MHz   10.11 MHz   10.77 MHz
Worst forward bias into well   0.335 V     0.335 V     0.337 V     0.338 V
Worst diode or switch voltage  4.23 V      4.23 V      4.21 V      4.21 V
Worst capacitor plate voltage  4.05 V      4.06 V      4.07 V      4.08 V
=============================  ==========  ==========  ==========  ==========

Note that the string's 0.36 uA and the parasitic capacitance of the tie
resistors take about 0.5 uA from the pump, so the settled clock rises by about
0.6 MHz. The ss_cold column was not rerun.

Layout
------

The pump is drawn by ``layout/pump.tcl``, a Magic script that places the
kit's device generators and wires them (``make layout``, which writes
``build/layout/pump.gds``). ``make pump-plot`` draws ``doc/pump_layout.png``.
The block measures 576 um by 103 um, and LVS reports an area of 59,461 um2
(``signoff run signoff/pump.toml --only drc,lvs,pex``).

.. image:: ../pump_layout.png

The floorplan runs from west to east: the two-phase driver, the diode row
with the capacitor rows above and below it, and the block of middle-plate ties.

The ten stages sit in stage order on a 30 um pitch. Each stage holds the diode
between its two bulk switches in one n-well, and the three guard rings are
joined on metal 1 as the well node. Neighbouring wells are about 20 um apart,
far beyond the HV well spacing. The nodes run on two metal 3 tracks above the
devices, odd nodes on one and even nodes on the other, and each node drops to
its capacitor midway between its two stages.

The capacitors of phase A (nodes 1, 3, 5, 7 and 9) form the row above the
diodes, and those of phase B (nodes 2, 4, 6 and 8) the row below. The bottom
plates (metal 3) of each row are joined by a phase bus on the diode side. In a
stacked pair the cap_mim_m3_2 plate is mirrored and placed 2.125 um to the
west of the cap_mim_m3_1 plate under it, so that its contact lies inside the
lower contact (cap2m.8) and it keeps 1.34 um from the lower plate's bottom
tab (cap2m.11). The middle plates (metal 4) are joined on the outer side of
the row, and their ties run on metal 3 to the tie block. The top plates of
the stacked pairs (metal 5) are joined on the diode side.

The driver places the phase A devices above the centre line and the mirrored
phase B devices below it. Its nets run on metal 3 tracks and cross between
the two halves on metal 4. The two phases leave the driver at the same point
of each half and drop to their buses along mirrored paths of equal length.

The seven ties are 35 horizontal res_high_po bars of 141.5 um, each in its own
guard ring, joined five at a time into serpentines on metal 1. The ties of the
phase B plates sit in the lower part of the block and those of phase A in the
upper part. Each tie's plate end runs on metal 3 to its plate's riser, and its
node end rises on metal 2 to a metal 3 line that runs above (n3, n5) or below
(n2, n4) the capacitor rows to a metal 2 riser from that node's track.

Every port (vdda, vdrv, clk, vpump, vss) is labelled on metal in the top cell.

Extracted results
-----------------

The extracted netlist (``signoff extract signoff/pump.toml pump``) gives each
end well about 19.5 fF and 14 fF in total, of which 14.5 fF and 9.2 fF go to
the substrate. Note that Magic also counts the metal 3 to metal 4 and metal 4
to metal 5 overlap inside each MIM plate (about 45 fF per 22 um plate), which
the capacitor's own plate shields in silicon, so the extracted pump
capacitance reads about 4 % high.

The pumpstress testbench runs three extracted pumps, each into its own filter,
divider and load, for 30 us. The first starts from 0 V with its supplies
ramped over 2 us and its clock started after about 3 us. The second starts near its
settled nodes at the corner's settled clock with the 800 kOhm load. The top
testbench settles at 12.2 MHz (tt), 18.8 MHz (ss_cold) and 11.7 MHz (ff_hot),
so the settled clock is 12 MHz, or 20 MHz at ss_cold. The third starts near its settled nodes at
4 MHz with a light load of 3.2 MOhm, a quarter of the electrode current,
which that clock can hold near 8 V. vdrv is min(VDDA - 50 mV, 3.1 V) behind
2 Ohm, and every clock has 1 ns edges behind 2 kOhm. The stress measures come
from ``scripts/stress.py`` over the whole run, and the forward bias of the
end wells over the last 4 us. The table gives the results of
``signoff sim signoff/pump.toml pumpstress --corner CORNER -j 1``.

=====================================  ==========  ==========  ==========
Figure (pumpstress, extracted)         tt          ss_cold     ff_hot
=====================================  ==========  ==========  ==========
stress_pct                             83.71 %     86.00 %     85.72 %
Top well                               10.80 V     10.68 V     10.81 V
Worst capacitor half                   4.19 V      4.30 V      4.29 V
Diode 1, rising edge (n1 - w1)         0.060 V     -0.024 V    0.122 V
Diode 1, falling edge (vdda - w1)      0.212 V     0.201 V     0.200 V
Diode 10, rising edge (n9 - w10)       0.184 V     0.092 V     0.222 V
Diode 10, falling edge (vpump - w10)   0.100 V     -0.012 V    0.111 V
Diode 1 at light load, worst edge      0.218 V     0.211 V     0.214 V
Diode 10 at light load, worst edge     0.206 V     0.192 V     0.242 V
Forward bias over the power-up         0.466 V     0.556 V     0.362 V
vout, settled pump                     7.95 V      7.99 V      8.02 V
vout, power-up pump at 30 us           5.19 V      5.53 V      5.54 V
=====================================  ==========  ==========  ==========

The worst device at every corner is a MIM half across its plates (extracted
instance x15 of the light-load pump at tt, of the settled pump at ss_cold, and
x70 of the light-load pump at ff_hot). Note that the forward bias during power-up exceeds
0.4 V at tt (0.47 V) and ss_cold (0.56 V) while VDDA and the wells are still
rising. The settled figures, which the specification bounds, stay below 0.25 V.
The power-up pump reaches about 5.5 V at vout in 30 us, so the run covers the
start of power-up and the settled pumps, and not the whole approach in between.

Run time
   Every clock edge of any of the three pumps sets time points for the whole
   circuit. With the settled clock at 10.5 MHz (14.4 MHz at ss_cold), a power-up
   clock started at 3 us and the light clock at 4 MHz, the edges of the three
   clocks fell apart, and a run took 768 s at tt and 1223 s at ss_cold, with
   three to five runs sharing the eight cores. With 12 and 20 MHz, whole multiples of 4 MHz, and the power-up clock
   started on a whole settled period, every edge falls on an edge of the settled
   clock, and a run takes 583 s (tt), 806 s (ss_cold) and 577 s (ff_hot), with
   seven to eleven runs sharing the eight cores. The stress figure at tt is the same
   in both runs (83.71 %).

Failures and fixes
------------------

**The stacked MIM halves broke cap2m.8 and cap2m.11.** With equal 22.2 um
plates the cap_mim_m3_2 contact either crossed the cap_mim_m3_1 contact or its
plate came within 1.16 um of the lower plate's bottom tab (Magic's full rules).
The upper plate was cut to 22.0 um and the lower one raised to 22.4 um, which
keeps 1.00 pF per stage. A middle-plate neck narrower than the plate also
broke cap2m.11, because any metal 4 edge that faces the upper capacitor within
1.34 um counts, so the neck now has the plate's full width.

**The end-well couplers overshot on the extracted wells.** The couplers were
tuned against 20 fF of estimated well capacitance, and the extracted wells
hold about 9 fF to the substrate. With 15 fF and 30 fF couplers the wells
followed their moving node down too far, and the falling edge forward bias
read 0.48 V at diodes 1 and 10 at tt and 0.43 V at ff_hot (pumpstress, 6 us
runs), and 0.57 V at diode 10 at light load. The second coupler was cut to
11 fF, and the first to the smallest plate (9.5 fF) with 50 um2 more well.
The figures above are for the retuned pump.

**Two bias-string ends were left open.** The first layout script ran the
string's end stubs inward, so vpump and vss missed the string ends. LVS
reported both nets, and the stubs now run outward to their risers.


**Fast plate edges left the wells behind.** With 30 um and 60 um final
drivers, the plates moved in 0.3 ns and the non-overlap came from the driver
outputs. The wells lagged their rising node by up to 0.80 V in mid-chain and
1.03 V at the last diode (pumpchar deck at tt before the fix). The final
drivers were cut to 8 um and 16 um, the non-overlap was moved to the NOR
outputs, and the bulk switches were widened from 1 um to 4 um. The mid-chain
figure fell to 0.33 V.

**The end wells floated across the switch threshold.** Diode 1 has VDDA and
diode 10 has vpump on one side, so only one node moves and neither switch
conducts for about one threshold of that swing. The forward bias was 0.59 V at
diode 1 and 0.85 V at diode 10. A 30 fF coupling capacitor fixed diode 10.
At diode 1 the same value moved the fault to the falling edge (0.59 V), and
15 fF balanced both edges at 0.29 V and 0.12 V.

**The first diodes were too strong.** With W 4 um and L 0.5 um the pump gave
14.1 uA at 8.72 V and 10.5 MHz, so the settled clock would have been about
9 MHz at tt and below 8 MHz at ff_hot. W 2 um and L 0.7 um gives 11.9 uA.

**The ripple figure carried the drift.** At ss_cold the loaded pump is below
its settled point, and the peak-to-peak value over one period read 2.3 mV.
The testbench now removes the linear drift over that period.

**The first middle-plate ties held a false solution.** The first ties were a
24 MOhm res_xhigh_po string of 23 segments from vpump, each plate tied through
2.1 MOhm to a tap at its share. The kit's res_xhigh_po model scales its body
resistance by 1 - 1e-3 abs(V) - 1e-4 V^2/l^2, which reaches zero near 1 kV
across a segment; past that the current flows into the node and drives it
further. Every loop run on the pump schematic with that string ran away after
17 to 26 us (the tap node of plate 9, about 10 fF, jumped from 5.6 V to -313 V
in one time point, loop note), and in a clean-clone CI run the top testbench
ran away at every corner. Fix: the ties now run from each plate to a lower
pump node of its own phase through res_high_po, whose model stays above 99 %
of its resistance at any voltage, and the string is gone. Each tie ends on two
nodes of at least 1 pF. Runs on the extracted pump with the new ties: ``top``
at three corners, ``step`` and ``ripple`` at three corners, ``headroom`` at
ss_cold and ``pumpstress`` at tt, none of which left 7 to 9 V at VOUT (top and
loop notes). In a fixed-clock run of the schematic (10.5 MHz, 20 us, plates
started at their tie nodes) every capacitor half stays at or below 3.99 V at
tt and 4.22 V at ff with a 3.6 V supply. ``pumpchar`` at tt now reads 11.24 uA
at 8.72 V and 10.5 MHz and a settled clock of 11.61 MHz for 12 uA.

Not run
-------

The pumpchar table above predates the repairs. One pumpchar run on the
present schematic at tt (``signoff sim signoff/oriva.toml pumpchar --corner
tt``) gave 11.82 uA at 8.72 V and a settled clock of 10.73 MHz, with 0.79 V of
forward well bias, because the schematic no longer carries any well
capacitance. Judge the wells on the extracted pump only. pumpchar was run on the extracted pump at tt only (see the first failure above), and not at ss_cold or ff_hot on the present schematic.


Start-up from 0 V was not simulated with the pump alone. It needs the whole
loop and belongs to the top testbench. Stress was checked only at the settled
point and at the 4 MHz light-load point above. The loaded pump was not run at
each corner's own settled clock.

Failures
--------

**The top testbench steps over the driver's clock edges.** The top testbench
at tt reads 428.2 mV of settled forward bias at xmpb2 (the same at xmpb1, 406 mV
at xmpa1 and xmpa2): the stack node ``bstack`` (``astack``) sits above vdrv
after a clock edge. This is a time-step artefact, not a property of the gate.
The VCO's edges set no breakpoints, and with ``tran 5n`` the step before an
edge is up to 5 ns, so one step carries clk across its whole edge and the NOR
gates through their whole transition. The node starts that step at vdrv with
both PMOS on and ends it with both off, so the discharge into b0 through the
output-side PMOS, which in the gate comes before a0 or b0 turns it off, is
never computed. In the last 20 us at tt (the top testbench with a waveform dump added, build only), 204 of
244 falling clk edges had no time point between 0.3 V and 3.0 V, and these
gave up to 0.43 V; the three edges with two or more points gave at most 0.07 V.

A short deck outside the benches reproduces it: the extracted pump clocked by
the VCO at a fixed control current (12.1, 14.3 and 10.7 MHz at tt, ss_cold and
ff_hot), the drvreg on vdrv, the filter, the divider and 800 kOhm, started near
its settled nodes, 6 us measured after 6 us. With the top testbench's
``reltol=5e-3`` and ``tran 5n``, astack and bstack read 0.63/0.39 V, 0.87/0.89 V
and 0.49/0.55 V above vdrv, and 0.53 V at tt with the default reltol. With a
0.2 ns maximum step they read 0.10/0.07 V, 0.10/0.07 V and 0.08/0.06 V. With
resolved steps, the largest figure among the driver nodes measured is b0 at 0.26 V below vss, and the end
diodes read at most 0.25 V (the deck measured its nodes directly, not through
the stress plan). Edits of the extracted netlist in the stepped deck did not
help: 10 fF or 20 fF from each stack node to vdrv gave 0.74 to 0.91 V, and the
series pair swapped gave 0.44 to 0.92 V, since the figure is the integration
error of a step across the edge. The driver is left as drawn. The fix belongs to
the testbench: a maximum step near 0.2 ns where the settled forward bias is
measured. The stepped runs also misread the diodes: the worst forward bias of
diodes 1, 5 and 10 reads 0.04 V, 0.30 V and 0.08 V at tt, ss_cold and ff_hot
against 0.22 V, 0.21 V and 0.25 V resolved.

The ``forward_settled`` row is therefore read in the ripple testbench, which
runs the whole circuit settled at the calibrated code with a 0.5 ns maximum
step and a relative tolerance of 2e-4, through the same stress plan as the top
testbench with its last 4 us counted as settled. It reads 261.0 mV at tt,
263.3 mV at ss_cold and 252.9 mV at ff_hot, every time on X22 of the extracted
pump, the NMOS of the NOR gate whose drain b0 dips below vss (``signoff sim
signoff/oriva.toml ripple --corner C -j 1``). The tt run rerun in its folder
with a 0.25 ns step read 261.0 mV, and with a tolerance of 1e-4 260.4 mV, so the
figure has converged. The top testbench still prints its coarse-step figure,
which no row reads.

The start-up peak of the same top run (530 mV at xmni, the clk inverter's
NMOS) comes from clkb below vss between 6.03 us and 6.45 us, while VDDA is
still at 1.66 V to 1.80 V and vdrv at 0.65 V to 1.02 V: clk swings to VDDA
while the inverter's supply is too low to hold clkb. clkb goes below -0.4 V in
eight episodes, the three longest lasting 21 to 34 ns (98 ns in all). These
figures come from the same coarse steps, and the junction current was not
measured.

**The settled clock leaves its window at one crossing.** At ff, 3.6 V, 85 C
with high resistors and capacitors the settled clock for 12 uA is 7.41 MHz
(pumpchar, Crossings document), below the plan's 8 MHz, and 7.58 MHz with the
node ties (``signoff sim benches/crossings/crossings.toml pumpchar --corner
ff_rc_high``).

