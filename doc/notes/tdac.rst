Trim DAC
========

Design
------

The trim DAC sources a current into ``itrim``, which is tied to the VCO's input
diode together with the controller output. Every current is a copy of one unit
PMOS (pfet_g5v0d10v5, W = 4 um, L = 16 um) biased from ``ib_dac``. The bias
block sinks 1.77 uA at tt through four such units connected as a diode, so one
unit carries about 0.45 uA. That sink is Vbe / (R_b - R_a) with res_high_po
(bias note), so the trim step at VOUT is still a resistor ratio against the
controller's degeneration resistor times Vbe, and it falls with temperature as
the current that the pump needs at a fixed code does. The 64 um2 unit and the
sink hold the largest step of 20 mismatch seeds at or below 43 mV at every
corner, with the step largest where it is coldest.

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
ib_dac       input     1.77 uA sink at tt from the bias block, diode here
trim4..trim0 input     1.8 V logic, code bits
done         input     1.8 V logic, switches on the round cell
itrim        output    I_off + code x I_unit + done x I_unit / 2
vss          supply    0 V
============ ========= ==============================================

Results
-------

Testbench ``daclin`` (the bias block on ``ib_dac``, ``itrim`` into a 5 V NMOS
diode of W = 4 um, L = 2 um, codes stepped every 4 us, VDD18 held at 0 V for the
first 30 us). Currents are in uA. Compliance is the drop of the full-scale
current (code 31, done high) from 0.6 V to 1.3 V at
``itrim``. Nominal figures come from ``signoff sim signoff/oriva.toml daclin
--corner tt,ss_cold,ff_hot --samples 0``.

============================ ======= ======= =======
Figure                       tt      ss_cold ff_hot
============================ ======= ======= =======
code 0, done low             1.795   1.829   1.671
code 1                       2.244   2.286   2.088
code 15                      8.505   8.667   7.915
code 16                      8.950   9.121   8.328
code 31                      15.639  15.937  14.553
code 0, done high            2.002   2.043   1.859
code 31, done high           15.847  16.151  14.744
i_unit_ua                    0.447   0.455   0.416
max_step_ua                  0.450   0.458   0.420
min_step_ua                  0.445   0.453   0.413
round cell (unit fraction)   0.46    0.47    0.45
code with VDD18 at 0 V       0       0       0
compliance, 0.6 to 1.3 V (%) 1.04    1.16    0.93
============================ ======= ======= =======

The trim step at VOUT over 20 seeds (``signoff sim signoff/oriva.toml trimstep
--corner tt,ss_cold,ff_hot --samples 20``) is at most 39.4, 43.0 and 34.1 mV at
tt, ss_cold and ff_hot, against 50 mV. The mismatch of the units themselves was
last run with the VREF / R_u sink (``daclin --samples 20`` at each corner): a
unit sigma of 1.9 %, steps of 0.89 to 1.08 units and a round cell of 0.46 to
0.48 units; the units are unchanged since.

Failures met
------------

With W = 2 um, L = 8 um units the largest step of 20 seeds at ff_hot reached
49.3 mV against the 50 mV limit. The unit was made four times larger at the
same W/L and the DAC bias sink 0.95 of a unit, which gave 44.1 mV.

With the larger units, a step every 2 us in ``daclin`` read a 10 % spread of
the steps and a round cell of 0.37 units, because the 7.6 pF of unit gates on
``ib_dac`` had not settled. The testbench now gives each code 4 us, and the
steps agree within 1 %.

The first netlist named the diode node ``pb`` and never joined it to ``ib_dac``,
so the bias sink pulled its own pin to -1.9 kV in the operating point. The node
was renamed to the port.

With the default trapezoidal integration the ammeter current in series with the
output diode rang and decayed over tens of microseconds after the round cell
switched on, while ``itrim`` itself stayed constant (the operating point at the
same inputs gave 2.18 uA). The testbenches of this block, the bias block and the
comparator use Gear integration, which gives the operating-point value.

With the DAC reference from the Vbe / R loop, ``trimstep`` at the crossings read
63.1 and 59.9 mV on one seed each of ss_cold_typ_rc and ss_rc_low (``make
crossings``). At one code the operating point had failed, gmin and source
stepping both, and ngspice kept the unconverged point without an error, 56 to
62 mV off the servo's law at vfb. At reltol 1e-5 a seed at ss_cold failed the
same way (111.3 mV), and at 1e-4 one seed of 40 at the two crossings did.
Fix: each point is solved to reltol 1e-4 and checked against the servo's law;
a point more than 0.1 mV off is solved once more at 3e-4, and a run with a
point still off fails. The 60 seeds of tt, ss_cold and ff_hot give the same
figures at 1e-4 as at 1e-3.

Not run
-------

The switching of the level shifters at VDD18 = 1.71 V with VDDA = 3.6 V was not
run as its own case. The ss_cold run covers 1.71 V inputs at VDDA = 3.0 V and
the ff_hot run covers VDDA = 3.6 V with 1.89 V inputs.
