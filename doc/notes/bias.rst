Bias block
==========

Design
------

A constant-gm cell (5 V devices, K = 4, 94 kOhm of res_high_po) runs at about
0.5 uA a branch and biases the two amplifiers of the block. Its start-up branch
is a weak always-on PMOS (three 0.42/20 um devices in series) that lifts a sense
node, which turns on an NMOS from the PMOS diode gate into the NMOS diode until
the cell's own current pulls the sense node low.

The precision currents come from a loop that forces VREF across R_u, twenty
res_high_po segments of W = 1.41 um, L = 135 um (31.4 kOhm each, 628 kOhm in
all). An NMOS-input amplifier, whose only connection to ``vref`` is a gate,
drives the gate of four unit PMOS (W = 2 um, L = 8 um) that feed R_u, so I_R =
VREF / R_u = 1.92 uA. A 1 pF MIM capacitor in series with 126 kOhm (Miller
compensation with a nulling resistor) sets the loop's crossover near 1 MHz. Two
further PMOS units mirror 0.96 uA into an NMOS diode of two units (W = 1 um,
L = 8 um), and every output is an NMOS drain on that gate.

The ``ready`` flag needs both the reference current and VDDA above its
threshold. A 29-segment res_high_po divider (2.7 MOhm) compares 12/29 of VDDA
with ``vref`` in a second NMOS-input comparator. A PMOS across the top segment
adds hysteresis once VDDA is above the threshold. In the VDD18 domain a 5 V
NMOS pulls down a weakly held node and an inverter of 5 V devices drives
``ready``. A second NMOS in that pull-down, with its gate on the divider tap,
keeps ``ready`` low below about 2 V of VDDA, where the VDDA logic is not yet
driven. Without VDDA the weak pull-up on VDD18 holds ``ready`` low.

Ports and outputs
-----------------

The sinks are 5 V NMOS drains. Each consumer provides a diode-connected PMOS
from its own rail (VDDA, or VDD18 for ``ib_comp``).

======== ========= ================================================
Port     Direction Description
======== ========= ================================================
vdda     supply    3.0 to 3.6 V
vdd18    supply    1.71 to 1.89 V, used only by the ready output
vref     input     1.200 V, gates only
ib_ctl   output    2.5 uA sink (one NMOS, W = 4.26 um, L = 8 um)
ib_drv   output    1.0 uA sink (one NMOS, W = 1.85 um, L = 8 um)
ib_dac   output    1.92 uA sink, four units, tracks VREF / R_u
ib_comp  output    0.48 uA sink, one unit, tracks VREF / R_u
ready    output    1.8 V level, high once the current is up and VDDA
                   is above about 2.9 V
run      output    VDDA level, the same flag from an inverter of its
                   own; it holds the VCO's ring until it rises (VCO note)
vss      supply    0 V
======== ========= ================================================

``ib_dac`` and ``ib_comp`` are exact unit multiples, so they follow VREF / R_u
(about -10 % at ss_cold and +13 % at ff_hot). ``ib_ctl`` and ``ib_drv`` are
single wider devices. Their widths were set from the tt run to give 2.5 uA and
1.0 uA, and they do not track R_u as closely.

Results
-------

Testbench ``bias``: VDDA ramps from 0 V to the corner supply between 1 us and
11 us through 10 Ohm, then falls slowly to 2.5 V and rises again to find the
``ready`` thresholds. Each output sinks from a PMOS diode (VDD18 for
``ib_comp``). The loop gain is measured by voltage injection at the amplifier
gate (``fbin``) of a second copy of the core, whose impedance there is a gate.

=============================== ======= ======= =======
Figure                          tt      ss_cold ff_hot
=============================== ======= ======= =======
startup_us (to 90 % of ib_ctl)  5.96    7.19    4.88
phase_margin_deg                86.3    92.5    78.0
loop crossover (MHz)            1.03    0.80    1.37
loop gain at 1 Hz (dB)          70.1    71.3    68.0
ib_ctl (uA)                     2.46    2.43    2.56
ib_drv (uA)                     0.99    0.95    1.06
ib_dac (uA)                     1.93    1.74    2.18
ib_comp (uA)                    0.476   0.428   0.538
own VDDA current (uA)           9.6     7.5     12.8
own VDD18 current (uA)          0.25    0.17    0.34
ready rises, slow ramp (V)      2.928   2.923   2.929
ready falls, slow ramp (V)      2.776   2.781   2.775
ready rises, 10 us ramp (us)    9.68    11.06   8.75
largest ready before 2.8 V (uV) 0.4     0.8     0.6
=============================== ======= ======= =======

The own currents exclude the sinks, which the consumers supply. On the 10 us
ramp ``ready`` rises 9.7 us after the ramp starts at tt (VDDA then 3.19 V),
because the detector settles after the supply passes its threshold.

Failures met
------------

The first weak pull-ups were single PMOS of L = 60 um, beyond the kit's
20.2 um bin limit, and ngspice found no model. They are now three 20 um devices
in series.

The first ``ready`` path went high for about 1 us while VDDA passed 1.1 to 1.3 V
on the 10 us ramp. At that supply the weak pull-up is still off, so its node sat
low and the following inverter passed VDDA to the level shifter. The NMOS on the
divider tap, in series with the shifter, fixed it (largest ``ready`` between
1 us and VDDA = 2.8 V is now below 3 uV).

The reference loop first had a plain 1 pF Miller capacitor and 37 deg of phase
margin at tt, because the right-half-plane zero of the R_u stage sat near
4 MHz with the crossover at 1.25 MHz. A 126 kOhm nulling resistor raised it to
86 deg.

Not run
-------

No mismatch run was made, so the spread of the unit current and of the ready
threshold from device mismatch is not known. The crossings named in the
specification (slow and cold, fast and hot at low supply, passives against
transistors) were not run.
