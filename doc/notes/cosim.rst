Trim search in co-simulation
============================

The trim search RTL (``rtl/oriva_cal.sv``) runs inside ngspice through the XSPICE ``d_cosim`` model with Icarus Verilog (``simulation="ivlng"``). The wrapper ``benches/cosim/oriva_cal_cosim.sv`` packs the ports into one input vector (CLK, RST_N, ready, comparator) and one output vector (strobe, DONE, TRIM[4:0]). ``make cosim`` compiles both into ``build/cosim/oriva_cal.vvp``, which the top testbench loads. The outputs pass an XSPICE ``dac_bridge`` with 0.5 ns edges and then a ``sky130_fd_sc_hd__buf_2`` on VDD18 before they reach the analog blocks, and the comparator output and the ready flag come back through the same buffers.

Failures
--------

Clock edges counted twice
   A first bench with ``in_low=0.7`` and ``in_high=1.1`` on the input ``adc_bridge`` ended the search about 20 us early with a 5 ns clock edge, and earlier still with a 2 ns maximum time step. Cause: between the two thresholds the bridge passes an unknown level, and Verilog counts both 0 to X and X to 1 as rising edges, so the counters ran fast. Fix: one threshold, ``in_low = in_high = VDD18/2``. With it, the search ends at the same time (296.5 us after a reset released at 2 us) with a 10 ns and a 2 ns maximum step.
