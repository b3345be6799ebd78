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

Run: ``signoff sim benches/loadsweep/loadsweep.toml loadsweep --corner tt,ss_cold,ff_hot --at load_ohm=800000,888889,1e+06,1.14286e+06,1.33333e+06,2e+06,4e+06,1e+15 -j 2 --out build/load_sweep`` (exit 0).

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
     - 7.7 uA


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
     - 10.004
     - 8.0030
     - 3.0
     - 0.60
     - 12.058
     - 3.95
     - yes
   * - 9
     - 9.075
     - 8.0667
     - 66.7
     - 0.48
     - 10.937
     - 1.32
     - yes
   * - 8
     - 8.128
     - 8.1280
     - 128.0
     - 0.68
     - 9.718
     - 1.11
     - no
   * - 7
     - 7.164
     - 8.1873
     - 187.3
     - 0.66
     - 8.683
     - 2.20
     - no
   * - 6
     - 6.182
     - 8.2426
     - 242.6
     - -0.24
     - 7.562
     - 0.11
     - no
   * - 4
     - 4.173
     - 8.3452
     - 345.2
     - -0.12
     - 5.604
     - 0.25
     - no
   * - 2
     - 2.110
     - 8.4399
     - 439.9
     - -0.04
     - 3.746
     - 0.17
     - no
   * - 0
     - 0.000
     - 8.5292
     - 529.2
     - 0.01
     - 2.007
     - 0.02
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
     - 9.993
     - 7.9946
     - -5.4
     - 4.77
     - 17.891
     - 0.82
     - yes
   * - 9
     - 9.139
     - 8.1235
     - 123.5
     - 0.35
     - 15.241
     - 1.60
     - no
   * - 8
     - 8.248
     - 8.2475
     - 247.5
     - 1.81
     - 13.521
     - 6.13
     - no
   * - 7
     - 7.320
     - 8.3652
     - 365.2
     - 2.70
     - 11.885
     - 0.25
     - no
   * - 6
     - 6.352
     - 8.4689
     - 468.9
     - 1.04
     - 10.157
     - 0.15
     - no
   * - 4
     - 4.329
     - 8.6573
     - 657.3
     - 0.86
     - 7.239
     - 0.27
     - no
   * - 2
     - 2.205
     - 8.8216
     - 821.6
     - 0.33
     - 4.623
     - 0.05
     - no
   * - 0
     - 0.000
     - 8.9677
     - 967.7
     - -0.08
     - 2.306
     - 0.33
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
     - 9.991
     - 7.9924
     - -7.6
     - 0.62
     - 11.743
     - 0.35
     - yes
   * - 9
     - 9.045
     - 8.0397
     - 39.7
     - -0.69
     - 10.624
     - 0.28
     - yes
   * - 8
     - 8.087
     - 8.0873
     - 87.3
     - 0.17
     - 9.468
     - 1.55
     - yes
   * - 7
     - 7.116
     - 8.1321
     - 132.1
     - 0.53
     - 8.445
     - 1.00
     - no
   * - 6
     - 6.130
     - 8.1728
     - 172.8
     - -0.04
     - 7.449
     - 0.88
     - no
   * - 4
     - 4.125
     - 8.2506
     - 250.6
     - -0.06
     - 5.595
     - 0.06
     - no
   * - 2
     - 2.081
     - 8.3232
     - 323.2
     - 0.03
     - 3.861
     - 0.25
     - no
   * - 0
     - 0.000
     - 8.3928
     - 392.9
     - 0.01
     - 2.215
     - 0.16
     - no


Failures
--------

- tt, 8 uA: VOUT error 128.0 mV, clock 9.718 MHz, period spread 1.1 %
- tt, 7 uA: VOUT error 187.3 mV, clock 8.683 MHz, period spread 2.2 %
- tt, 6 uA: VOUT error 242.6 mV, clock 7.562 MHz, period spread 0.1 %
- tt, 4 uA: VOUT error 345.2 mV, clock 5.604 MHz, period spread 0.2 %
- tt, 2 uA: VOUT error 439.9 mV, clock 3.746 MHz, period spread 0.2 %
- tt, 0 uA: VOUT error 529.2 mV, clock 2.007 MHz, period spread 0.0 %
- ss_cold, 9 uA: VOUT error 123.5 mV, clock 15.241 MHz, period spread 1.6 %
- ss_cold, 8 uA: VOUT error 247.5 mV, clock 13.521 MHz, period spread 6.1 %
- ss_cold, 7 uA: VOUT error 365.2 mV, clock 11.885 MHz, period spread 0.2 %
- ss_cold, 6 uA: VOUT error 468.9 mV, clock 10.157 MHz, period spread 0.2 %
- ss_cold, 4 uA: VOUT error 657.3 mV, clock 7.239 MHz, period spread 0.3 %
- ss_cold, 2 uA: VOUT error 821.6 mV, clock 4.623 MHz, period spread 0.1 %
- ss_cold, 0 uA: VOUT error 967.7 mV, clock 2.306 MHz, period spread 0.3 %
- ff_hot, 7 uA: VOUT error 132.1 mV, clock 8.445 MHz, period spread 1.0 %
- ff_hot, 6 uA: VOUT error 172.8 mV, clock 7.449 MHz, period spread 0.9 %
- ff_hot, 4 uA: VOUT error 250.6 mV, clock 5.595 MHz, period spread 0.1 %
- ff_hot, 2 uA: VOUT error 323.2 mV, clock 3.861 MHz, period spread 0.2 %
- ff_hot, 0 uA: VOUT error 392.9 mV, clock 2.215 MHz, period spread 0.2 %
