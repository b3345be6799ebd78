Loop and calibration model
==========================

``model/oriva_model.py`` describes the regulation loop with the linear model of
"On-Chip Charge-Pump with Continuous Frequency Regulation for Precision
High-Voltage Generation" (Aaltonen and Halonen, section II), extended by the
RC filter, the trim DAC and the start-up search. Every parameter comes from a
short simulation of the blocks at the corner and mismatch seed of the run, so
the model carries the calibration record that is too long for the transistor
testbenches. It uses numpy and scipy only.

Equations
---------

The pump is a Thevenin source V_oc behind

    R_o = N / (f C),  N = 9,

where C is the effective stage capacitance. Both V_oc and C are taken from the
extracted pump at 10, 16 and 25 MHz and are interpolated linearly in f, because
C falls as the clock rises (1.07, 0.99 and 0.84 pF at tt). Beyond the outer
clocks they are extrapolated by half the outer span (5 to 29.5 MHz) and held
outside that. V_oc also moves with the driver rail by dV_oc/dvdrv, and the rail
follows VREF while the regulator is in control (dvdrv/dVREF = 2.58 at 3.3 V and
3.6 V, 0.003 at 3.0 V, where the pass device is fully on).

The output network is C_o at vpump, R_f, and C_f at VOUT with the load
conductance G_L (the 800 kOhm electrode load, the divider and the filter's bias
string). At a settled output

    I_L = G_L VOUT,  vpump = VOUT + R_f I_L,  f = N I_L / (C (V_oc - vpump)),

and the pump gain, the slope of the pump output against the clock at a fixed
load, is I_L N / (f^2 C) when C and V_oc do not depend on f. The model takes
the slope of the full Thevenin form instead, which is about two thirds of that.

The control current into the VCO is

    I = I_off + sum of the set bits + DONE x I_round + I_gm0 + Gm (VREF - beta VOUT),

clipped to the controller's limits, where I_off, the bits and the round cell
scale with VREF. The VCO frequency is piecewise linear in I through four
measured points. The settled output at a code is the VOUT at which this current
gives the clock that the pump needs, found by a bracketed root search.

The small-signal loop at a settled point is

    T(s) = Gm K_ico / (1 + s / w_v) x exp(-s / (2 f)) x g_p Z(s) x H_div(s),

with K_ico the VCO slope, w_v the pole of the VCO input node, half a pump
period of delay, g_p the pump's Norton transconductance dI/df into the network
Z(s) of C_o, R_o, R_f, C_f and G_L, and H_div(s) the divider's measured
transfer (interpolated in magnitude and phase between nine points from 1 kHz
to 10 MHz). The reference reaches VOUT through Gm, through the DAC's share of
VREF ahead of the VCO, and through the driver rail at vpump. The step response
replaces H_div by a single pole with the divider's phase at crossover and the
delay by its second-order Pade form.

The calibration record follows the search RTL at 1 MHz. After the two-cycle
ready synchroniser the code is held at 01100 for 128 cycles, then each bit from
the MSB is tried for 32 cycles, the comparator decides on vfb - VREF against
its offset at the strobe, and the bit is cleared one cycle later if vfb is
above. After the LSB, DONE switches on the round cell and the code freezes. The
record integrates the two large-signal states, vpump and VOUT, from 0 V at the
release of reset with the pump current (V_oc - vpump) / R_o at the clock that
the control current gives. The faster poles (divider, VCO input, pump delay)
are left out of the record, because they settle in well under a microsecond.

The model bench prints the trimmed error, the settled output after calibration
at the frozen code with the round cell on, against 8.00 V, and the untrimmed
error, the settled output at the reset code 01100 before any trim, against
8.00 V. Each run also writes ``record.csv`` (the record) and
``parameters.json`` (every block figure) in its run folder.

Parameters
----------

Every deck is in ``benches/model/`` and is run by ngspice on the corner's
header and the netlists that signoff supplies (the pump extracted, every other
block its schematic).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Deck
     - Simulation
   * - V_oc, C at 10, 16 and 25 MHz, dV_oc/dvdrv
     - ``pump.sp``, ``pump_rail.sp``
     - One run at each clock with two extracted pumps held at 8.72 V and 7.72 V through 100 Ohm, and in the 10 MHz run a third held at 8.72 V on a rail 50 mV up. 2 us transient started near the settled nodes with the step capped at 1 ns, currents averaged over the second microsecond. The rail is the regulator's own output from ``control.sp``.
   * - Gm, I_gm0, controller limits
     - ``control.sp``
     - Operating points of bias, gmctrl, tdac, VCO, comparator and drvreg as wired in the top level, vfb at VREF through 510 kOhm, and at 0.9 V and 1.5 V. Gm is the slope of the controller current against vfb at 1 kHz in the AC run of the tap admittance
   * - I_off, five bits, I_round, dI_dac/dVREF
     - ``control.sp``
     - Operating points with one bit at a time, DONE alone, and VREF at 1.21 V at the reset code
   * - w_v, tap load
     - ``control.sp``
     - Admittance of ictl and of vfb from AC analyses at the operating point
   * - vdrv, dvdrv/dVREF
     - ``control.sp``
     - Regulator loaded with 24 kOhm (130 uA), VREF at 1.2 V and 1.21 V
   * - beta, G_L, R_f, C_o, C_f, H_div
     - ``passives.sp``
     - Operating point with VOUT driven at 8.0 V through 1 kOhm into divider, load and filter, with the measured tap load on vfb; AC transfer of the divider and admittance of each filter capacitor
   * - f(I) at 4, 9, 16 and 30 uA
     - ``vco.sp``
     - Ten periods after 1 us from a supply ramp, the input fed through 100 MOhm, clk loaded with 50 fF. The 9 uA run ends at 2.3 us, and every other run eleven periods after 1 us at the clock of 9 or 16 uA scaled by the current and lowered by 15 %
   * - Comparator offset
     - ``comp.sp``
     - Ten single decisions from the operating point, each with a strobe 20 ns into the run and read 0.1 us later, bisecting +/-10 mV about VREF, vfb through 510 kOhm and 0.4 pF, VREF through 10 kOhm

Each pump run holds only the pumps of its own clock. Every clock edge forces
time points on the whole circuit, so in one deck with all three clocks each
pump paid for the edges of the other two. At the same step cap the held
currents read 0.001 to 0.06 % higher than in the single deck of seven pumps,
as expected from the smaller drop on the supply (1 Ohm) and the rail
(0.25 Ohm), which a run now shares only with the pumps of its own clock. The
step cap of 1 ns equals the clock's edge time. Halving it to 0.5 ns moved the
held currents by at most 0.056 % and the trimmed error by 0.15, 0.65 and
0.06 mV at tt, ss_cold and ff_hot (the pump decks of the runs below, rerun
with ``ngspice -b`` in their folders).

A figure that a deck leaves out, prints twice with different values, or prints
as anything but a finite number stops the bench with an error, and so does any
ngspice error, a pump run at another clock than requested, a comparator
threshold at the edge of its window, or VCO clocks that do not rise from zero
with the current (a VCO run that ends early reads zero).

Running it
----------

You run the model at one corner and seed with::

    signoff sim signoff/oriva.toml model --corner tt --samples 0 -j 1

and the comparison with the transistor loop with::

    signoff sim signoff/oriva.toml agree --corner tt -j 1

``make test`` runs ``tests/test_model.py``, and ``make trim-range`` writes the
Trim range document from the model at the slow crossings.

Results
-------

Figures of the clean-clone CI of commit 892def2, extracted pump, with the
DAC reference that follows temperature (bias note). Without mismatch (the
nominal run of each corner):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Final code
     - 11
     - 21
     - 9
   * - Trimmed error
     - 11.3 mV
     - 11.8 mV
     - 8.7 mV
   * - Output at the reset code 01100
     - 8.005 V
     - 7.747 V
     - 8.083 V
   * - Settled clock
     - 12.17 MHz
     - 16.99 MHz
     - 11.84 MHz
   * - R_o at the settled clock
     - 0.709 MOhm
     - 0.509 MOhm
     - 0.798 MOhm
   * - Pump gain
     - 0.482 V/MHz
     - 0.184 V/MHz
     - 0.610 V/MHz
   * - Kcv at vfb
     - 125 MHz/V
     - 102 MHz/V
     - 150 MHz/V
   * - DC loop gain
     - 4.11
     - 1.50
     - 5.80
   * - Crossover, phase margin
     - 26.3 kHz, 93.4 deg
     - 7.9 kHz, 128 deg
     - 40.5 kHz, 86.2 deg
   * - Dominant and filter poles
     - 6.7 kHz, 162 kHz
     - 7.1 kHz, 133 kHz
     - 7.3 kHz, 203 kHz
   * - VCO input pole
     - 20.8 MHz
     - 22.3 MHz
     - 19.5 MHz
   * - VREF to VOUT at DC
     - 7.25
     - 3.99
     - 6.98
   * - Output step at the final code
     - 31.0 mV
     - 24.5 mV
     - 29.5 mV
   * - Overshoot on a VREF step
     - 0 %
     - 0 %
     - 0 %
   * - CPU time of the run
     - 21 s
     - 24 s
     - 24 s

With 20 mismatch seeds at each corner (the same CI). The rows
``trimmed_error`` and the model's own ``trim_code_range`` are met at every seed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Trimmed error, worst (limit 100 mV)
     - 26.7 mV
     - 26.6 mV
     - 34.1 mV
   * - Trimmed error, range
     - -25.6 to +26.7 mV
     - -24.5 to +26.6 mV
     - -34.1 to +27.6 mV
   * - Trimmed error, mean and sigma of its size
     - 11.0 mV, 7.9 mV
     - 10.5 mV, 7.6 mV
     - 11.3 mV, 9.9 mV
   * - Untrimmed error, range (printed)
     - -40.0 to +67.7 mV
     - -291.8 to -203.4 mV
     - +41.1 to +137.3 mV
   * - Final codes (2 to 29)
     - 10 to 13
     - 19 to 23
     - 7 to 10
   * - Settled clock
     - 11.53 to 12.89 MHz
     - 16.78 to 17.64 MHz
     - 11.19 to 12.29 MHz
   * - Comparator offset sigma
     - 0.63 mV
     - 0.63 mV
     - 0.68 mV
   * - Divider ratio sigma
     - 0.12 %
     - 0.12 %
     - 0.12 %
   * - DC loop gain
     - 3.54 to 4.62
     - 1.30 to 1.63
     - 5.26 to 6.47
   * - CPU time of a run, mean and worst
     - 24 s, 26 s
     - 24 s, 26 s
     - 23 s, 26 s

The round cell keeps every seed's error within the truncation, offset and
ratio terms of the plan's error budget, and the worst seeds add the truncation,
up to half a step after the round cell, to the ratio and offset terms. The
model's comparator offset sigma, 0.63 to 0.68 mV over these seeds, is about
half the 1.01 to 1.35 mV of the ``compoffset`` testbench (comparator note, 20
seeds outside CI), and its divider ratio sigma of 0.12 % sits below the
0.185 % of ``divratio`` (divider note); the two testbenches measure through
their own source impedances and at their own seeds, and the difference was not
examined further.

Run time
--------

The bench runs at every corner and seed in CI and again for the planted fault,
so its run time is a large share of CI. The table compares nominal runs before
and after the pump runs were split by clock (``signoff sim signoff/oriva.toml
model --samples 0 --corner C -j 1``, two runs at a time on a shared machine
with about five of its eight cores busy). The whole run is the bench's own
``cpu_s``, and each deck's time is the wall time between its deck and its log
in the run folder.

.. list-table::
   :header-rows: 1

   * - Part
     - Before (tt, ss_cold, ff_hot)
     - After (tt, ss_cold, ff_hot)
   * - Whole run, CPU time
     - 53.4, 50.6, 51.2 s
     - 29.7, 25.5, 25.3 s
   * - Pump
     - 35.1, 34.3, 34.4 s
     - 13.5, 11.7, 12.4 s (three runs)
   * - VCO
     - 7.4, 5.4, 5.5 s
     - 5.6, 5.9, 5.0 s
   * - Controller and DAC
     - 5.2, 5.2, 5.1 s
     - 5.6, 3.3, 3.9 s
   * - Comparator
     - 3.7, 3.8, 4.4 s
     - 3.6, 3.1, 2.2 s
   * - Passives
     - 0.4, 0.4, 0.3 s
     - 0.3, 0.3, 0.3 s

Over the 120 runs of CI this saves about 50 CPU minutes. Every printed figure
was compared between the two sets of runs. The final codes are the same (10,
22 and 6), the trimmed error moved by -0.31, -0.11 and +0.21 mV, and the
settled clock by at most 0.05 %. The VCO, comparator and passive figures are
identical, and the controller figures agree within 3e-9 of their values, so
every change comes from the pump currents (see Parameters). After the change,
``signoff sim signoff/oriva.toml agree --corner tt -j 1`` gave 12.331 MHz from
the model against 12.342 MHz from the transistors (``fclk_error_pct`` 0.09 %,
fixture code 11, 173 s of CPU time). The transistor clock differs from the
table under Agreement with the transistor loop, which comes from an earlier
state of the loop fixture. The split of the pump runs does not touch the loop
deck.

Besides the pump split, the comparator reads its decision 0.1 us after the
strobe instead of 0.8 us, and the controller and comparator decks start each
operating point with gmin stepping, which plain Newton fell back to at every
operating point anyway. On three mismatch seeds at tt (``--samples 3``) the
comparator deck before and after the change gave the same thresholds (-0.322,
0.674 and -0.498 mV).

Two further cuts were tried and not kept. The VCO's step caps leave no margin,
because doubling a cap lowered the frequency at tt by 0.16 to 0.7 %, and 0.1 % of
the VCO frequency moves the trimmed error by 0.4 to 0.7 mV. The oscillation is
steady 0.4 us after the supply ramp, but counting from 0.5 us instead of 1 us
saved only 10 % of the VCO deck and moved the frequencies by up to 0.05 %.
Taking the controller's paired operating points from DC sweeps saved nothing,
because every sweep point fell back to gmin stepping as well.

A second round of cuts left the pump runs alone and trimmed the rest. The
table compares nominal runs before and after it (``signoff sim
signoff/oriva.toml model --samples 0 --corner C -j 1``, extracted pump, two
runs at a time on a machine with four to six of its eight cores busy, so every
time reads about 20 % above an idle core). Deck times are wall times between
deck and log as above.

.. list-table::
   :header-rows: 1

   * - Part
     - Before (tt, ss_cold, ff_hot)
     - After (tt, ss_cold, ff_hot)
   * - Whole run, CPU time
     - 31.5, 31.5, 30.6 s
     - 26.4, 26.6, 29.0 s
   * - Python start
     - 1.8, 1.7, 1.5 s
     - 0.9, 1.0, 0.9 s
   * - Pump (three runs, unchanged)
     - 15.9, 16.8, 16.3 s
     - 15.0, 15.3, 16.3 s
   * - VCO
     - 6.9, 5.3, 5.6 s
     - 4.5, 4.4, 4.2 s
   * - Controller and DAC
     - 4.1, 4.6, 4.4 s
     - 4.6, 3.8, 5.6 s
   * - Comparator
     - 2.3, 2.6, 2.4 s
     - 1.6, 1.8, 1.7 s

The load makes single deck times scatter by up to 2 s, as the unchanged pump
runs show. The comparator and VCO decks of these runs and of the four ss_cold
seeds below, and the controller decks of the three corners and the first seed,
were therefore also run before and after with ``ngspice -b``, one after the
other. The comparator fell from 2.3 to 4.1 s to 2.0 to 2.6 s, the VCO from 4.6
to 5.5 s to 3.9 to 4.9 s (leaving out one run of about 7 s on each side), and
the controller from 3.6 to 5.0 s to 2.8 to 4.0 s. Importing the model fell from
3.0 s to 0.9 s of CPU time.

The cuts are these. The model bench keeps OpenBLAS on one thread, whose
workers cost over a second of CPU time at import, and the step response uses
its own exact discretisation in place of ``scipy.signal``, which took 0.7 s to
import and agrees with it within 2e-13 on 200 random fourth-order systems. The
comparator strobes 20 ns into each decision instead of 0.3 us, because the
circuit sits at its operating point until then. The VCO runs end eleven
periods after 1 us at a clock predicted 15 % low from the previous current,
instead of at fixed times that left a quarter of each run idle. The
controller takes Gm from the AC run of the tap admittance, which saves two
operating points. Every comparator threshold and every VCO clock is identical
to the last printed digit at the three corners and at four ss_cold seeds
(``--samples 4``). Gm reads 0.03 to 0.11 % higher as a slope than as the
secant over 10 mV, which moves the loop gain by the same share. The trimmed
error moved by -0.004, -0.002 and -0.002 mV at tt, ss_cold and ff_hot and by
at most 0.006 mV on the seeds, and the untrimmed error by at most 0.2 mV. The
final codes (10, 22 and 6 at the corners, 21, 22, 24 and 23 on the seeds), the
settled clocks, R_o and V_oc are unchanged. After the change, ``signoff sim signoff/oriva.toml agree --corner
tt -j 1`` gave 12.331 MHz from the model against 12.342 MHz from the
transistors (``fclk_error_pct`` 0.094 %, 159 s of CPU time).

The aim of 13 s a run was not reached, because the pump runs are half of
every run and could not be shortened without moving the model. Their held
currents still drift at 2 us. A fast mode of about 0.4 us comes from the
starting estimate, which puts each node 0.3 to 0.6 V from its level at the
end of a phase, and a slow mode comes from the middle plates, whose 790 kOhm
ties settle in about 6 us. On a 6 us run at 16 MHz and tt, the current near the
output averaged over the second microsecond reads 0.18 % above the value of
a run that starts from the node voltages at the end of the 6 us run, and the
current below it 0.02 % above. A shorter run that starts nearer the settled nodes would therefore move
the held currents by 0.1 to 0.2 %, and 0.1 % on the currents near the output
moves the trimmed error by 1.4 mV at ss_cold (model rebuilt from the figures of
the runs above). A starting estimate that allows for the droop of each node
over a phase left the fast mode as large as before.

Agreement with the transistor loop
----------------------------------

The ``agree`` bench characterises the blocks without mismatch, runs the loop
of ``benches/loop_fixture.inc`` on transistors (extracted pump) at the
fixture's code from its start near the settled point for 11.5 us, and measures
the clock over periods 1 to 30 and 31 to 60 after 6 us. The model is evaluated
at the same code with DONE high. The figure is the later clock against the
model's settled clock.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Code of the fixture
     - 12
     - 23
     - 9
   * - Clock, transistors, early and late span
     - 12.34, 12.32 MHz
     - 17.72, 17.72 MHz
     - 11.82, 11.81 MHz
   * - Clock, model
     - 12.32 MHz
     - 17.51 MHz
     - 11.84 MHz
   * - fclk_error_pct (limit 20 %)
     - 0.06 %
     - 1.23 %
     - 0.23 %
   * - VOUT, transistors (late span) and model
     - 8.002, 8.020 V
     - 7.999, 8.037 V
     - 7.994, 8.009 V
   * - CPU time, loop and whole run
     - 183 s, 205 s
     - 214 s, 240 s
     - 211 s, 239 s

Figures of the clean-clone CI of commit 892def2. The model's output sits 18,
38 and 15 mV above the transistors' at the fixture's code, which is why the
model's search ends one code below the fixture at tt and two below at ss_cold.
The clock agrees within 1.3 %.

The tolerance was chosen by halving it once at tt, on a copy of the agree deck
run 14 us with the clock taken over ten periods at eight points
(``ngspice -b`` in the folder of ``signoff sim signoff/oriva.toml agree
--corner tt``). reltol 2e-3 and 1e-3 gave 12.587 and 12.574 MHz at 8 us and
12.393 and 12.388 MHz at 12.5 us, within 0.1 %, in 325 s and 396 s of
analysis time. The agree deck runs at 2e-3 without device bypass.

The model also reproduces the reference-to-output gain of the ``step``
testbench: 7.63 against 7.69 at tt (77 mV at VOUT for 10 mV at VREF, loop
note) and 4.52 against 4.32 at ss_cold, because it carries the driver rail's
dependence on VREF, about a quarter of the step at tt.

Drift after one calibration
---------------------------

ORIVA calibrates once, at start-up, and the gyroscope then warms or cools
anywhere within -20 to 85 C. The ``drift`` bench (``model/drift_bench.py``)
characterises the same part twice, at -20 C and at 85 C, with the corner's
process, supply, passives and mismatch seed, by setting the ``.temp`` line of
the corner's header. It calibrates each model from power-up, settles the other
model at the frozen code with DONE high, and prints the worse of the two
errors (``drift_error_mv``), each signed error, both codes and the move of the
output at each frozen code. Its row ``drift_error`` holds 100 mV at 20 seeds a
corner. A run costs about 44 s of CPU, twice the model bench.

20 seeds a corner (``signoff sim signoff/oriva.toml drift --corner
tt,ss_cold,ff_hot --samples 20 -j 3``):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - drift_error_mv, worst (limit 100 mV)
     - 44.0
     - 37.4
     - 35.1
   * - Calibrated at -20 C, held at 85 C
     - -36.3 to +23.5 mV
     - -25.0 to +23.0 mV
     - -34.1 to +27.6 mV
   * - Calibrated at 85 C, held at -20 C
     - -10.7 to +44.0 mV
     - -27.1 to +37.4 mV
     - -32.7 to +35.1 mV
   * - Move at a frozen code, -20 to 85 C
     - -16.3 to +3.7 mV
     - -8.7 to +12.8 mV
     - -11.8 to +7.5 mV
   * - Codes at -20 C and at 85 C
     - 10 to 13, 10 to 13
     - 19 to 23, 19 to 24
     - 7 to 10, 7 to 10

The error after one calibration is now mostly the calibration's own residual,
truncation, comparator offset and divider ratio, as at a single temperature.
With the DAC reference that followed VREF / R_u the same bench read 162.9,
180.9 and 144.7 mV without mismatch (tt, ss_cold, ff_hot, commit a75ac88), with
the output rising by 134 to 151, 172 to 174 and 123 to 138 mV at a frozen code.
A script outside the project rebuilt the model from the ``parameters.json`` of
model bench runs at -20 C and 85 C (``--at temp=``) and swapped the hot blocks
into the cold model one at a time: of the move at the cold code, 63 to 112 mV
came from the pump, 84 to 100 mV from the VCO and -24 to -40 mV from the DAC
(bias note).

Findings
--------

Loop gain
   The plan's loop table gives a loop gain of 16 at tt. The model gives 4.2,
   because the pump's effective C and V_oc fall with the clock (a third of the
   slope), the load divides the pump's Thevenin output by about two, and R_f
   takes another 9 %. The ``step`` testbench's reference gain confirms the
   model's figure. At ss_cold the loop gain is 1.4 to 1.6, so the static
   error before trim is about 270 mV low there, and the search does the
   whole correction.

Divider transfer
   With the feed-forward pair's middle plate tied to u17 through 2 MOhm, the
   divider is a lag up to about 400 kHz (magnitude down 5 % and phase -3 deg
   at 100 kHz) and only leads above it. At the crossovers here (7 to 44 kHz)
   the divider costs about 2 deg. The margin is large at every corner, so
   nothing was changed.

Search at ss_cold
   The model's search ends on code 21 at ss_cold (19 to 23 over the seeds),
   where the top testbench ends on 24 and the loop fixture's code nearest
   8.00 V is 23, because the model's output sits about 38 mV above the
   transistors' there (``agree``).

Trim range at the low-MIM crossing
   At ss_rc_low (ss, 3.0 V, -20 C, low resistors and capacitors) the extracted
   pump gives only 12.3 uA at 8.72 V with a 25 MHz clock, so the loop needs a
   settled clock near 29 MHz, above the plan's window of 8 to 21 MHz, and the
   pump gain falls to 0.02 V/MHz. With the DAC reference that follows
   temperature and the driver regulator of the drvreg note the search ends on
   code 30 without mismatch, 12 of 20 seeds end above 29 (27 to 31), and with
   the VCO 20 % slow up to code 41.4 would be needed and the output stays up to
   127.5 mV low. The second review's case R2
   is therefore still confirmed, and the DAC range was not changed here (Trim
   range document, ``make trim-range``). Because that clock lies beyond the
   pump's 25 MHz point, the deck was run once more on a copy with clocks of 29
   and 33 MHz (``ngspice -b`` in the folder of ``signoff sim
   benches/crossings/crossings.toml model --corner ss_rc_low --samples 0``,
   before the DAC reference followed temperature; the pump is unchanged since):
   12.92 and 13.34 uA at 8.72 V, against 12.75 and 14.29 uA from the model.
   Near 29 MHz the model is within 1.4 %, on the weak side, and beyond its
   reach (29.5 MHz) it is too strong.

Planted fault
-------------

``tests/faults/divider_unit_missing.patch`` leaves one unit out of the lower
leg of the output divider, a slip in the SPICE netlist. On a patched copy the
model bench without mismatch (``signoff sim signoff/oriva.toml model --corner
tt,ss_cold,ff_hot --samples 0``) gives a ratio of 0.1282 and trimmed errors of
1325, 623 and 1353 mV at tt, ss_cold and ff_hot (codes 31, 31 and 15), so the
``trimmed_error`` row fails. The ``[[fault]]`` entry ``divider_unit_missing``
reruns that row at every corner and seed. A ``signoff run signoff/oriva.toml
--only faults -j 2`` was started and stopped after 55 minutes, because its
clean reference run simulates every row of the configuration (it had finished
the model's 60 runs and was in ``ripple``), so the fault check itself was not
seen to finish.

Tests
-----

``tests/test_model.py`` checks the model against the example system of Table I
of the reference paper (settled clock 16.0 MHz, R_o 43.7 kOhm, pump gain 0.550
V/MHz, loop gain 20.6, dominant pole 1.82 kHz, DC gain 7.63, crossover 29.2 kHz
and 54.8 deg of margin from the paper's equations by hand), R_o and the pump
gain against factors of two in N, f, C and I_L and their sign, the pump's
Thevenin figures from held outputs in both orders, the start-up record against
the static solution, the round cell against a comparator offset swept over one
LSB in 20 steps (the error stays within half an LSB of the search's aim), and
the bench's refusal of a missing, repeated or garbled figure, of a failed
simulation and of a run outside signoff. For the drift bench they check the
header's temperature edit, the refusal of a header with no or two ``.temp``
lines, the held errors of a hot part with 1 % more DAC current calibrated at
each end in both orders, and the refusal of a run outside signoff. Their inputs
are in ``tests/cases``.

Not covered
-----------

The model has no noise and no pump ripple, the comparator is a threshold
without hysteresis or decision time, and the VCO has no upper limit beyond the
controller's current limit (its 30 uA point is extrapolated linearly). The
transistor clock in ``agree`` is taken before the loop has fully settled (see
above). A sweep of Kcv against overshoot (design review DR8) was not run in the
model.
