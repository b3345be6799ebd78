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
L = 8 um), and every output but ``ib_dac`` is an NMOS drain on that gate.

The trim DAC's reference falls with temperature on purpose. At a fixed trim
code the pump's diode drops and the VCO's load swing both shrink as the part
warms, so with a DAC current that follows VREF / R_u the output at a fixed code
rises by 123 to 174 mV from -20 to 85 C at every process and supply (model
note, drift bench). A second loop
makes a current of Vbe / (R_b - R_a), which falls by 36 % of its 27 C value over
that range at tt and holds the pump clock at a fixed code. A diode-connected vertical PNP
(pnp_05v5, 3.4 um square) sits below R_a, seven res_high_po units of
W = 0.69 um, L = 198 um (about 94 kOhm each), and R_b is fourteen such units to
ground. Two PMOS of two units each (W = 4 um, L = 16 um) feed the branches, and
a copy of the reference loop's amplifier holds I R_a + Vbe = I R_b, so
I = Vbe / (R_b - R_a), about 1.04 uA at tt, with both inputs near 1.36 V where
the NMOS pair has headroom. A copy of four PMOS units feeds an NMOS diode of four
units (W = 2 um, L = 16 um), and ``ib_dac`` is four NMOS of W = 1.72 um on that
gate, 1.77 uA at tt. The long devices matter because R_b / (R_b - R_a) doubles
the mismatch of the two branch PMOS.

The va node is a positive feedback path, since it also rises with the current.
5 pF of MIM on va filters it, so that above about 50 kHz only vb reaches the
amplifier. The loop is compensated by 2 pF of MIM from the PMOS gates to vb in
series with 470 kOhm. Its own start-up branch, three weak PMOS into a sense
node, pulls the PMOS gates low until vb is high enough for the amplifier to
take over.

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
ib_dac   output    1.77 uA sink at tt, four units, tracks Vbe / R
ib_comp  output    0.48 uA sink, one unit, tracks VREF / R_u
ready    output    1.8 V level, high once the current is up and VDDA
                   is above about 2.9 V
run      output    VDDA level, the same flag from an inverter of its
                   own; it holds the VCO's ring until it rises (VCO note)
vss      supply    0 V
======== ========= ================================================

``ib_comp`` is an exact unit multiple, so it follows VREF / R_u (about -10 % at
ss_cold and +13 % at ff_hot). ``ib_ctl`` and ``ib_drv`` are single wider
devices. Their widths were set from the tt run to give 2.5 uA and 1.0 uA, and
they do not track R_u as closely. ``ib_dac`` follows Vbe / R, which at tt rises
by 16 % at -20 C and falls by 20 % at 85 C against 27 C (2.046, 1.766 and
1.406 uA, ``signoff sim signoff/oriva.toml bias --corner tt --at temp=-20,85``
and the run at tt), and moves with R across the process corners.

Results
-------

Testbench ``bias``: VDDA ramps from 0 V to the corner supply between 1 us and
11 us through 10 Ohm, then falls slowly to 2.5 V and rises again to find the
``ready`` thresholds. Each output sinks from a PMOS diode (VDD18 for
``ib_comp``). The reference loop's gain is measured by voltage injection at the
amplifier gate (``fbin``) of a second copy of the core, whose impedance there is
a gate. The CTAT loop cannot be cut at its amplifier gate, because va would then
close a positive loop on its own, so a third copy is cut between the
amplifier's output and the gates and Miller capacitor that it drives, and its
loop gain comes from a voltage and a current injection there (Middlebrook's
double injection, which holds for a cut loaded on both sides). The start-up
figure is the later of ``ib_ctl`` and ``ib_dac`` reaching 90 % of their final
values. Figures from ``signoff sim signoff/oriva.toml bias --corner
tt,ss_cold,ff_hot``.

=============================== ======= ======= =======
Figure                          tt      ss_cold ff_hot
=============================== ======= ======= =======
startup_us (later of ib_ctl     6.02    7.24    4.93
and ib_dac, to 90 %)
ib_dac start-up (us)            4.85    5.53    4.24
phase_margin_deg, VREF/R_u loop 86.3    92.5    78.0
loop crossover (MHz)            1.03    0.80    1.37
loop gain at 1 Hz (dB)          70.1    71.3    68.0
ctat_phase_margin_deg           83.0    75.3    94.6
CTAT loop crossover (MHz)       1.09    1.18    0.86
CTAT loop gain at 1 Hz (dB)     64.4    65.6    61.7
ib_ctl (uA)                     2.46    2.43    2.56
ib_drv (uA)                     0.99    0.95    1.06
ib_dac (uA)                     1.77    1.81    1.63
ib_comp (uA)                    0.476   0.428   0.538
own VDDA current (uA)           15.2    12.8    18.5
own VDD18 current (uA)          0.25    0.17    0.34
ready rises, slow ramp (V)      2.928   2.923   2.929
ready falls, slow ramp (V)      2.775   2.780   2.774
ready rises, 10 us ramp (us)    9.70    11.07   8.75
largest ready before 2.8 V (uV) 0.4     0.2     0.4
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

The first temperature-following DAC reference took 0.43 of a larger VREF / R_u
sink back from the constant-gm current, which rises by about 45 % from -20 to
85 C. In the model the output then moved by +0.3, +22 to +29 and -19 to -26 mV
at a fixed code over the range (tt, ss_cold, ff_hot, drift bench). But the subtraction multiplied the
mismatch of the constant-gm current and of both mirrors: ``ib_dac`` spread from
1.55 to 1.94 uA over 12 seeds of an operating-point deck outside the
testbenches, against 1.81 to 1.95 uA with the VREF / R_u reference, and the trim
step of 20 seeds at ss_cold reached 48.6 mV (``trimstep --samples 20``). The
mismatch also moved the temperature coefficient itself from seed to seed, which
calibration cannot remove. Fix: the Vbe / R loop, whose mismatch scales the
current without changing its coefficient. Its worst trim step of 20 seeds is
43.0 mV at ss_cold.

The Vbe / R loop first had the reference loop's compensation, 1 pF and
190 kOhm. A 20 nA pulse into vb left it oscillating at 2.2 V peak to peak,
because vb's longer string rolled off before va, and above about 100 kHz the
difference of the two paths turned positive. 2 pF on va gave 46, 60 and
28 deg (tt, ss_cold, ff_hot), and the second pole then sat near the crossover,
since the eight long PMOS gates load the amplifier's output. 5 pF on va, 2 pF of
Miller capacitance and a 470 kOhm nulling resistor give 83, 75 and 95 deg.

The first loop-gain measurement of the Vbe / R loop opened it with 1 GH and 1 F
between the amplifier and the PMOS gates, with the Miller capacitor on the
amplifier's side. The capacitor then carried the injected signal around the cut
from vb, and the phase at crossover read +25 deg. The capacitor now hangs on the
gate side and the cut is measured by double injection.

Not run
-------

No mismatch run of the bias testbench was made, so the spread of the ready
threshold from device mismatch is not known. The mismatch of ``ib_dac`` reaches
the trim step of ``trimstep`` and the model's errors, both at 20 seeds.
