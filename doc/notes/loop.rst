Regulation loop and top level
=============================

The top level ``oriva`` wires the blocks as the block diagram in the README shows, with the logic ports of the search behind ``sky130_fd_sc_hd__buf_2`` cells on VDD18. Three testbenches run the closed loop at a fixed code (``benches/loop_fixture.inc``, code 12 with DONE high), started near the settled point: ``step`` (10 mV up and down on VREF), ``ripple`` and ``headroom``. The ``top`` testbench runs the whole circuit from power-up through calibration with the search RTL in Icarus. ``trimstep`` holds the control current at its code-12 value with a DC servo on vfb and steps the code through all 32 values.

Failures
--------

Output load as a current sink
   A first top run with a 10 uA current sink on VOUT started from an operating point with VOUT at -12.9 V, because nothing supplies the sink while the pump is off. Fix: the load is an 800 kOhm resistor, 10 uA at 8.00 V, which is also closer to the electrode bias network that ORIVA feeds.

Middle-plate ties on the feedback divider
   The first filter tied the middle plates of its stacked capacitors to a tap of the feedback divider through 2 MOhm. After power-up the reservoir plate sits about 0.25 V above that tap and relaxes with a time constant of about 240 us, so it injects 0.1 uA into the divider for the whole calibration. At code 12 the output read 7.95 V with the ties and 8.09 V without them, and the top run at tt ended 126 mV low. Fix: the plates are tied to a 16 MOhm string of their own from VOUT (0.5 uA), so their relaxation current no longer reaches vfb.

Charge tolerance and floating nodes
   To shorten the top run, a charge tolerance of 1e-12 was tried. It cut the time points by four, but the series node between the stacked PMOS devices of the pump's NOR gates, which floats while both are off and holds about 2 fF, drifted to -9 V, and the stress measure read 119 %. With 1e-13 it reached -1 V, and with the default it stays within 0 and 3.3 V. Fix: the default charge tolerance, with a relative tolerance of 3e-3 and device bypass.

DC sweeps in the trim step testbench
   A DC sweep of vfb needed dynamic gmin stepping at every point (about 580 iterations a point), so 32 sweeps took about 30 minutes. Fix: a bench DC servo sets vfb for the target control current, and one operating point is solved for each code. The whole testbench takes 12 s.

Controller range
   At a 10 uA controller tail, the trim step between codes 30 and 31 was 230 mV. The controller note gives the cause and the fix (a 30 uA tail).

Top run time
   The top run costs 6 to 9 ms a time point with about 330 MOS devices and 145 poly resistors, and the pump edges need about 30 points a clock period at the default charge tolerance. The search RTL in the top run is therefore built with a 40-cycle start wait and 12-cycle bit waits (``build/cosim/oriva_cal_short.vvp``), which brings the run to 150 us. The product default stays at 128 and 32 cycles. At 12 us, a bit wait is still four loop time constants at the slow corner.

Open failures
-------------

Interface buffer behind the comparator
   The ``sky130_fd_sc_hd__buf_2`` that carries the comparator decision to the search sees 2.10 V between gate and drain at ff_hot (107.6 % of 1.95 V) and 1.98 V at tt, although the same comparator and buffer alone, strobed at ff_hot with 20 fF on each side, stay at 1.92 V. Adding 20 fF of estimated wire load on the comparator output and on the buffer output, and 0.5 ns edges on the search outputs, did not help (the worst was 2.06 V before and 2.10 V after). The moment and the cause in the whole circuit are not found yet, so the ratings row stays pending.

Slow wander at ss_cold
   At ss_cold and code 12, VOUT does not settle in the step testbench. With 30 us a level it rose by 8 mV over the 90 us run, and the down step read 19 % of overshoot. With 60 us a level the up step reads only 29 mV of the expected 50 mV and 28.6 % of overshoot, and two runs that differ only in device bypass part by 13 mV at the same instant. The output therefore wanders by about 10 mV on a time scale of tens of microseconds at this corner, while tt and ff_hot settle and read 1.9 % and 2.5 %. Whether this is a slow mode of the loop, a beat in the pump or a numerical effect is not found yet, so the overshoot row stays pending.
