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
them. Every plate is 22.2 um square, so each 2.0 pF half is two plates in
parallel. The bottom plates of odd nodes are on phase A and those of even nodes
on phase B.

Each middle plate is held at its capacitive share by a res_xhigh_po string of
23 equal segments (1.04 MOhm each, 24 MOhm in all) from vpump to vss. Middle
plate k is tied to tap k+5 through two further segments (2.1 MOhm), so at
vpump = 8.72 V the taps sit at 3.41 V to 5.31 V, the mean of node k and its
phase. The string draws 0.36 uA from vpump and the ties carry no DC current.
The tie and the two 2 pF halves form an 8 us time constant, which leaves the
plate coupling at the clock unchanged.

The clock is split by two cross-coupled NOR gates on vdrv and buffered by two
inverters per phase (final stage 8 um NMOS and 16 um PMOS). The non-overlap is
taken from the NOR outputs, so the plate edges nearly meet and last about
0.5 ns. The clock input presents about 10 fF (from an AC run at tt).

The diode length sets the pump strength. It was chosen so that the pump gives
12 uA at 8.72 V with a 10.5 MHz clock at tt.

Two small MIM capacitors couple the end wells to their moving node (15 fF from
n1 to the first well, 30 fF from n9 to the last well). These diodes have one
terminal on a fixed rail, so their wells would otherwise float across the whole
threshold window of the bulk switches.

Bottom-plate parasitics (10 fF per single capacitor, 20 fF per stacked pair),
n-well to substrate (20 fF per well) and node routing (5 fF) are estimated wire
loads named ``cw_*``.

Results
-------

The pumpchar testbench clocks the pump at 10.5 MHz through 2 kOhm with 1 ns
edges, from an ideal-enough vdrv of min(VDDA - 50 mV, 3.1 V). One pump drives
the filter, the divider and a 10 uA load. Three more pumps are held at 8.72 V
and 7.72 V, and at 8.72 V with a 14 MHz clock. R_o comes from the two held
outputs, V_oc from the Thevenin line, and the settled frequency for 12 uA at
8.72 V from the two clocks. Every run starts near the settled node voltages
and averages over nine periods after 2 us.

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

Failures and fixes
------------------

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

Not run
-------

Start-up from 0 V was not simulated with the pump alone. It needs the whole
loop and belongs to the top testbench. Stress was checked only at the settled
point and at the 4 MHz light-load point above. The loaded pump was not run at
each corner's own settled clock.
