Trim DAC
========

Design
------

The trim DAC sources a current into ``itrim``, which is tied to the VCO's input
diode together with the controller output. Every current is a copy of one unit
PMOS (pfet_g5v0d10v5, W = 4 um, L = 16 um) biased from ``ib_dac``. The bias
block sinks 0.95 times 1.92 uA (VREF over its R_u of 628 kOhm) through four such
units connected as a diode, so one unit carries about 0.95 VREF / (4 R_u),
0.47 uA at tt. Because R_u is res_high_po, the trim step at VOUT is a resistor
ratio against the controller's degeneration resistor. The 64 um2 unit and the
0.95 factor hold the largest step of 20 mismatch seeds below 45 mV at every
corner.

Bit k switches 2^k repeated units, four units are always on (I_off), and the
round cell is two units in series (half a unit), switched on by ``done``. Each
group reaches ``itrim`` through an NMOS switch (nfet_g5v0d10v5, W = 2 um,
L = 0.5 um) with its gate at VDDA when on. The offset group has the same switch
with its gate tied to VDDA, so every group sees the same drop.

Each logic input drives a 5 V NMOS pull-down against a weak PMOS pull-up
(W = 0.5 um, L = 20 um, about 50 nA from the unit bias), followed by an inverter
on VDDA. A low or absent input leaves the pull-up node high and the switch off,
so VDD18 at 0 V with VDDA up gives code 0 with only I_off flowing. No 1.8 V
device is needed, because the 5 V pull-down switches cleanly with its gate at
1.71 V.

Ports
-----

============ ========= ==============================================
Port         Direction Description
============ ========= ==============================================
vdda         supply    3.0 to 3.6 V
vdd18        supply    not used inside, kept for the port list
ib_dac       input     1.92 uA sink from the bias block, diode here
trim4..trim0 input     1.8 V logic, code bits
done         input     1.8 V logic, switches on the round cell
itrim        output    I_off + code x I_unit + done x I_unit / 2
vss          supply    0 V
============ ========= ==============================================

Results
-------

Testbench ``daclin`` (the bias block on ``ib_dac``, ``itrim`` into a 5 V NMOS
diode of W = 4 um, L = 2 um, codes stepped every 2 us, VDD18 held at 0 V for the
first 30 us). Currents are in uA. Compliance is the drop of the full-scale
current (code 31, done high, bench sink of 1.92 uA) from 0.6 V to 1.3 V at
``itrim``.

============================ ======= ======= =======
Figure                       tt      ss_cold ff_hot
============================ ======= ======= =======
code 0, done low             1.962   1.759   2.226
code 1                       2.452   2.198   2.782
code 15                      9.296   8.330   10.543
code 16                      9.782   8.766   11.095
code 31                      17.091  15.317  19.383
code 0, done high            2.192   1.966   2.485
code 31, done high           17.320  15.523  19.641
i_unit_ua                    0.488   0.437   0.553
max_step_ua                  0.490   0.439   0.556
min_step_ua                  0.487   0.436   0.552
round cell (unit fraction)   0.47    0.47    0.47
code with VDD18 at 0 V       0       0       0
compliance, 0.6 to 1.3 V (%) 1.08    1.21    0.97
============================ ======= ======= =======

The unit moves by -10 % and +13 % with the res_high_po corner, as intended,
because the controller's transconductance moves with the same resistor. The
largest step stays within 0.6 % of the unit at every corner. These runs have no
mismatch, so the steps show the systematic error only. A mismatch run of
``daclin`` was not made.

Failures met
------------

The first netlist named the diode node ``pb`` and never joined it to ``ib_dac``,
so the bias sink pulled its own pin to -1.9 kV in the operating point. The node
was renamed to the port.

With the default trapezoidal integration the ammeter current in series with the
output diode rang and decayed over tens of microseconds after the round cell
switched on, while ``itrim`` itself stayed constant (the operating point at the
same inputs gave 2.18 uA). The testbenches of this block, the bias block and the
comparator use Gear integration, which gives the operating-point value.

Not run
-------

No mismatch run of ``daclin`` was made, and the crossings named in the
specification (slow and cold, fast and hot at low supply, passives against
transistors) were not run. The switching of the level shifters at VDD18 =
1.71 V with VDDA = 3.6 V was not run as its own case. The ss_cold run covers
1.71 V inputs at VDDA = 3.0 V and the ff_hot run covers VDDA = 3.6 V with 1.89 V
inputs.
