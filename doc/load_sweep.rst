Load sweep
==========

This file is written by ``scripts/load_sweep.py`` (``make load-sweep``) and is committed with it.

The ``loadsweep`` testbench runs the closed loop of the loop fixture for 40 us at a fixed load
resistor on VOUT, from the fixture's start near the settled point at 10 uA, with the extracted pump and
every other block as its schematic. It runs at the code that the fixture takes for the corner's supply
and at a relative tolerance of 1e-3 without device bypass. A load is regulated when the mean VOUT over
the last 5 us is within 8.00 V +/- 100 mV and the pump clock runs evenly, with five rising edges after
30 us and its two halves within 10 % of each other. With the controller at its limit the clock stops,
so a clock with missing or uneven edges is a clock at its floor. The loads are given at 8.00 V and come
on top of the 2.5 uA that the divider and the filter's bias string always draw.

Run: ``signoff sim signoff/oriva.toml loadsweep --corner tt,ss_cold,ff_hot --at load_ohm=800000,888889,1e+06,1.14286e+06,1.33333e+06,2e+06,4e+06,1e+15 -j 2 --out build/load_sweep`` (exit 0).

Lowest regulated load
---------------------

The lowest load is the lightest one reached from 10 uA downwards before the first load that is
not regulated. The swept loads are 10, 9, 8, 7, 6, 4, 2, 0 uA. Where the next
lighter load misses the output band, the load at which VOUT leaves the band is interpolated linearly in
the VOUT error between the two runs. It is an estimate and no run was made there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lowest regulated load
     - VOUT leaves the band, interpolated
   * - tt
     - 9 uA
     - 8.5 uA
   * - ss_cold
     - 10 uA
     - 9.2 uA
   * - ff_hot
     - 8 uA
     - 7.6 uA


tt
--

.. list-table::
   :header-rows: 1

   * - Load (uA)
     - Measured load (uA)
     - VOUT (V)
     - Error (mV)
     - Drift (mV)
     - Clock (MHz)
     - Period spread (%)
     - Regulated
   * - 10
     - 10.005
     - 8.0041
     - 4.1
     - 0.23
     - 12.239
     - 1.26
     - yes
   * - 9
     - 9.077
     - 8.0681
     - 68.1
     - 0.88
     - 10.981
     - 3.49
     - yes
   * - 8
     - 8.130
     - 8.1305
     - 130.5
     - 0.03
     - 9.773
     - 2.91
     - no
   * - 7
     - 7.163
     - 8.1868
     - 186.8
     - 0.16
     - 8.599
     - 0.50
     - no
   * - 6
     - 6.182
     - 8.2421
     - 242.1
     - 0.44
     - 7.577
     - 0.95
     - no
   * - 4
     - 4.172
     - 8.3443
     - 344.3
     - 0.15
     - 5.571
     - 0.63
     - no
   * - 2
     - 2.109
     - 8.4377
     - 437.7
     - 0.10
     - 3.736
     - 0.33
     - no
   * - 0
     - 0.000
     - 8.5255
     - 525.5
     - 0.04
     - 2.006
     - 0.15
     - no


ss_cold
-------

.. list-table::
   :header-rows: 1

   * - Load (uA)
     - Measured load (uA)
     - VOUT (V)
     - Error (mV)
     - Drift (mV)
     - Clock (MHz)
     - Period spread (%)
     - Regulated
   * - 10
     - 9.988
     - 7.9905
     - -9.5
     - 0.20
     - 17.548
     - 2.04
     - yes
   * - 9
     - 9.135
     - 8.1198
     - 119.8
     - 1.53
     - 15.792
     - 2.79
     - no
   * - 8
     - 8.246
     - 8.2463
     - 246.3
     - 4.77
     - 13.462
     - 1.23
     - no
   * - 7
     - 7.319
     - 8.3640
     - 364.0
     - 3.52
     - 11.731
     - 5.34
     - no
   * - 6
     - 6.349
     - 8.4658
     - 465.8
     - 2.23
     - 10.275
     - 0.45
     - no
   * - 4
     - 4.326
     - 8.6522
     - 652.2
     - 0.84
     - 7.242
     - 0.62
     - no
   * - 2
     - 2.204
     - 8.8142
     - 814.2
     - 0.03
     - 4.632
     - 0.26
     - no
   * - 0
     - 0.000
     - 8.9587
     - 958.7
     - -0.11
     - 2.301
     - 0.36
     - no


ff_hot
------

.. list-table::
   :header-rows: 1

   * - Load (uA)
     - Measured load (uA)
     - VOUT (V)
     - Error (mV)
     - Drift (mV)
     - Clock (MHz)
     - Period spread (%)
     - Regulated
   * - 10
     - 9.988
     - 7.9903
     - -9.7
     - 0.06
     - 11.686
     - 1.33
     - yes
   * - 9
     - 9.043
     - 8.0385
     - 38.5
     - -0.83
     - 10.588
     - 0.49
     - yes
   * - 8
     - 8.084
     - 8.0844
     - 84.4
     - -0.64
     - 9.483
     - 0.42
     - yes
   * - 7
     - 7.112
     - 8.1281
     - 128.1
     - -0.32
     - 8.448
     - 0.07
     - no
   * - 6
     - 6.127
     - 8.1691
     - 169.1
     - -0.07
     - 7.490
     - 0.85
     - no
   * - 4
     - 4.123
     - 8.2460
     - 246.0
     - 0.01
     - 5.598
     - 0.35
     - no
   * - 2
     - 2.079
     - 8.3176
     - 317.6
     - 0.01
     - 3.858
     - 0.55
     - no
   * - 0
     - 0.000
     - 8.3861
     - 386.1
     - 0.01
     - 2.213
     - 0.26
     - no


Failures
--------

- tt, 8 uA: VOUT error 130.5 mV, clock 9.773 MHz, period spread 2.9 %
- tt, 7 uA: VOUT error 186.8 mV, clock 8.599 MHz, period spread 0.5 %
- tt, 6 uA: VOUT error 242.1 mV, clock 7.577 MHz, period spread 1.0 %
- tt, 4 uA: VOUT error 344.3 mV, clock 5.571 MHz, period spread 0.6 %
- tt, 2 uA: VOUT error 437.7 mV, clock 3.736 MHz, period spread 0.3 %
- tt, 0 uA: VOUT error 525.5 mV, clock 2.006 MHz, period spread 0.2 %
- ss_cold, 9 uA: VOUT error 119.8 mV, clock 15.792 MHz, period spread 2.8 %
- ss_cold, 8 uA: VOUT error 246.3 mV, clock 13.462 MHz, period spread 1.2 %
- ss_cold, 7 uA: VOUT error 364.0 mV, clock 11.731 MHz, period spread 5.3 %
- ss_cold, 6 uA: VOUT error 465.8 mV, clock 10.275 MHz, period spread 0.5 %
- ss_cold, 4 uA: VOUT error 652.2 mV, clock 7.242 MHz, period spread 0.6 %
- ss_cold, 2 uA: VOUT error 814.2 mV, clock 4.632 MHz, period spread 0.3 %
- ss_cold, 0 uA: VOUT error 958.7 mV, clock 2.301 MHz, period spread 0.4 %
- ff_hot, 7 uA: VOUT error 128.1 mV, clock 8.448 MHz, period spread 0.1 %
- ff_hot, 6 uA: VOUT error 169.1 mV, clock 7.490 MHz, period spread 0.8 %
- ff_hot, 4 uA: VOUT error 246.0 mV, clock 5.598 MHz, period spread 0.4 %
- ff_hot, 2 uA: VOUT error 317.6 mV, clock 3.858 MHz, period spread 0.5 %
- ff_hot, 0 uA: VOUT error 386.1 mV, clock 2.213 MHz, period spread 0.3 %
