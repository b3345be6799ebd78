Crossings
=========

This file is written by ``scripts/crossings.py`` (``make crossings``) and is committed with it.

Each block's shortest testbench is run once at the crossings that the specification's ranges allow,
outside CI, with the benches and rows of ``signoff/oriva.toml``, so the pump is its extracted layout and
every other block its schematic. A row that a
bench carries (its limit is the specification's or the configuration's own) is judged by ``signoff sim``
at every crossing, and its verdict is copied below as printed. Rows with mismatch samples run their
samples at each crossing.

Run: ``python3 scripts/crossings.py -j 3``.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDDA
     - Temperature
     - Resistors
     - Capacitors
   * - ss_cold_typ_rc
     - ss
     - 3.0 V
     - -20 C
     - typical
     - typical
   * - ff_hot_low_vdd
     - ff
     - 3.0 V
     - 85 C
     - typical
     - typical
   * - ss_hot_res_low
     - ss
     - 3.3 V
     - 85 C
     - low
     - low
   * - ss_rc_low
     - ss
     - 3.0 V
     - -20 C
     - low
     - low
   * - ff_rc_high
     - ff
     - 3.6 V
     - 85 C
     - high
     - high


drvreg (``drvreg``)
-------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_typ_rc
     - ff_hot_low_vdd
     - ss_hot_res_low
     - ss_rc_low
     - ff_rc_high
   * - vdrv_v
     - 2.9908
     - 2.9886
     - 3.1013
     - 2.9907
     - 3.1022
   * - vdrv_heavy_v
     - 2.9849
     - 2.9812
     - 3.1004
     - 2.9848
     - 3.1014
   * - vdrv_noload_v
     - 2.9997
     - 2.9996
     - 3.105
     - 2.9996
     - 3.1063
   * - iq_ua
     - 9.2332
     - 8.8703
     - 10.26
     - 10.099
     - 9.3101


Rows:

- drvreg_stability: met on the schematic: 73.7656 deg (at least 45) at ss_cold_typ_rc
- drvreg_light_load_stability: met on the schematic: 73.7656 deg (at least 45) at ss_cold_typ_rc
- drvreg_stability: met on the schematic: 66.1824 deg (at least 45) at ff_hot_low_vdd
- drvreg_light_load_stability: met on the schematic: 66.1824 deg (at least 45) at ff_hot_low_vdd
- drvreg_stability: met on the schematic: 65.0626 deg (at least 45) at ss_hot_res_low
- drvreg_light_load_stability: met on the schematic: 65.0626 deg (at least 45) at ss_hot_res_low
- drvreg_stability: met on the schematic: 72.714 deg (at least 45) at ss_rc_low
- drvreg_light_load_stability: met on the schematic: 72.714 deg (at least 45) at ss_rc_low
- drvreg_stability: met on the schematic: 67.1519 deg (at least 45) at ff_rc_high
- drvreg_light_load_stability: met on the schematic: 67.1519 deg (at least 45) at ff_rc_high

filter (``filterac``)
---------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_typ_rc
     - ff_hot_low_vdd
     - ss_hot_res_low
     - ss_rc_low
     - ff_rc_high
   * - plate_max_v
     - 4.3985
     - 4.3673
     - 4.4256
     - 4.445
     - 4.3991
   * - pole_khz
     - 161.74
     - 150.05
     - 202.38
     - 213.46
     - 118.07
   * - vout_v
     - 7.9894
     - 7.9328
     - 8.0386
     - 8.0738
     - 7.8486


Rows:

- filter_plate_split: met on the schematic: 4.398478 V (at most 5) at ss_cold_typ_rc
- filter_plate_split: met on the schematic: 4.367263 V (at most 5) at ff_hot_low_vdd
- filter_plate_split: met on the schematic: 4.42558 V (at most 5) at ss_hot_res_low
- filter_plate_split: met on the schematic: 4.444998 V (at most 5) at ss_rc_low
- filter_plate_split: met on the schematic: 4.399122 V (at most 5) at ff_rc_high

divider (``divratio``)
----------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_typ_rc
     - ff_hot_low_vdd
     - ss_hot_res_low
     - ss_rc_low
     - ff_rc_high
   * - ratio
     - 0.15001
     - 0.15001
     - 0.15001
     - 0.15001
     - 0.15001
   * - ratio_7v6
     - 0.15
     - 0.15
     - 0.15
     - 0.15
     - 0.15
   * - ratio_8v4
     - 0.15003
     - 0.15003
     - 0.15003
     - 0.15003
     - 0.15003


gmctrl (``gmctrl``)
-------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_typ_rc
     - ff_hot_low_vdd
     - ss_hot_res_low
     - ss_rc_low
     - ff_rc_high
   * - gm_us
     - 83.923
     - 74.52
     - 84.138
     - 93.19
     - 70.272
   * - ioffset_ua
     - 0.24051
     - 0.38964
     - 0.35155
     - 0.26719
     - 0.37449
   * - gm_0v6_us
     - 85.655
     - 77.021
     - 86.798
     - 95.356
     - 72.447
   * - gm_1v3_us
     - 86.084
     - 77.422
     - 87.402
     - 95.846
     - 72.875


vco (``vcocurve``)
------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_typ_rc
     - ff_hot_low_vdd
     - ss_hot_res_low
     - ss_rc_low
     - ff_rc_high
   * - f2_mhz
     - 2.523
     - 3.7378
     - 3.0953
     - 2.4123
     - 3.8587
   * - f27_mhz
     - 36.844
     - 47.435
     - 42.191
     - 36.719
     - 48.019
   * - duty_pct
     - 51.968
     - 52.716
     - 52.451
     - 51.938
     - 51.888
   * - kico_mhz_per_ua
     - 1.4257
     - 1.8499
     - 1.6469
     - 1.4234
     - 1.8684


bias (``bias``)
---------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_typ_rc
     - ff_hot_low_vdd
     - ss_hot_res_low
     - ss_rc_low
     - ff_rc_high
   * - startup_us
     - 7.2341
     - 5.7666
     - 5.7794
     - 7.2223
     - 4.9599
   * - phase_margin_deg
     - 88.808
     - 84.202
     - 75.24
     - 83.716
     - 88.597
   * - ready_rise_v
     - not printed
     - not printed
     - not printed
     - not printed
     - not printed
   * - idac_ua
     - not printed
     - not printed
     - not printed
     - not printed
     - not printed
   * - ictl_ua
     - 2.758 and 8 more
     - 2.1846 and 8 more
     - 2.9593 and 8 more
     - 3.2219 and 8 more
     - 1.9244 and 8 more


Rows:

- bias_startup: met on the schematic: 7.234139 us (at most 50) at ss_cold_typ_rc
- bias_stability: met on the schematic: 88.80771 deg (at least 45) at ss_cold_typ_rc
- ready_supply_threshold: met on the schematic: 2.919107 V (at least 2.8, at most 2.98) at ss_cold_typ_rc
- ctat_stability: met on the schematic: 77.2733 deg (at least 45) at ss_cold_typ_rc
- bias_startup: met on the schematic: 5.766598 us (at most 50) at ff_hot_low_vdd
- bias_stability: met on the schematic: 84.20226 deg (at least 45) at ff_hot_low_vdd
- ready_supply_threshold: met on the schematic: 2.918868 V (at least 2.8, at most 2.98) at ff_hot_low_vdd
- ctat_stability: met on the schematic: 93.09369 deg (at least 45) at ff_hot_low_vdd
- bias_startup: met on the schematic: 5.77945 us (at most 50) at ss_hot_res_low
- bias_stability: met on the schematic: 75.2395 deg (at least 45) at ss_hot_res_low
- ready_supply_threshold: met on the schematic: 2.922614 V (at least 2.8, at most 2.98) at ss_hot_res_low
- ctat_stability: met on the schematic: 97.77398 deg (at least 45) at ss_hot_res_low
- bias_startup: met on the schematic: 7.222336 us (at most 50) at ss_rc_low
- bias_stability: met on the schematic: 83.7162 deg (at least 45) at ss_rc_low
- ready_supply_threshold: met on the schematic: 2.915727 V (at least 2.8, at most 2.98) at ss_rc_low
- ctat_stability: met on the schematic: 79.6129 deg (at least 45) at ss_rc_low
- bias_startup: met on the schematic: 4.959853 us (at most 50) at ff_rc_high
- bias_stability: met on the schematic: 88.5972 deg (at least 45) at ff_rc_high
- ready_supply_threshold: met on the schematic: 2.943574 V (at least 2.8, at most 2.98) at ff_rc_high
- ctat_stability: met on the schematic: 89.25588 deg (at least 45) at ff_rc_high

tdac (``daclin``)
-----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_typ_rc
     - ff_hot_low_vdd
     - ss_hot_res_low
     - ss_rc_low
     - ff_rc_high
   * - i_unit_ua
     - 0.51696
     - 0.35147
     - 0.42019
     - 0.60505
     - 0.31344
   * - max_step_ua
     - 0.51967
     - 0.35645
     - 0.42507
     - 0.60789
     - 0.31951
   * - min_step_ua
     - 0.5149
     - 0.34915
     - 0.41772
     - 0.60251
     - 0.31051
   * - code_vdd18_off
     - 0.015263
     - 0.038908
     - 0.0018382
     - -0.00038843
     - 0.11274


comp (``compoffset``)
---------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_typ_rc
     - ff_hot_low_vdd
     - ss_hot_res_low
     - ss_rc_low
     - ff_rc_high
   * - offset_mv
     - -0.1251
     - -0.12516
     - -0.12517
     - -0.12511
     - -0.12513
   * - hysteresis_mv
     - 0.37644
     - 0.37598
     - 0.37606
     - 0.37626
     - 0.3759
   * - kickback_mv
     - 0.042407
     - 0.044444
     - 0.04553
     - 0.044968
     - 0.043559
   * - idle_ua
     - 2.5856
     - 2.5695
     - 2.8926
     - 2.9713
     - 2.4034
   * - device_max_v
     - 1.7395
     - 1.7354
     - 1.841
     - 1.7469
     - 1.9193


tdac with the loop gain (``trimstep``)
--------------------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_typ_rc
     - ff_hot_low_vdd
     - ss_hot_res_low
     - ss_rc_low
     - ff_rc_high
   * - step_mv
     - 40.142
     - 32.267
     - 31.029
     - 40.371
     - 31.574


Rows:

- trim_step: met on the schematic: 42.9759 mV (at most 50) at ss_cold_typ_rc sample 1; 20 values from 38.53 to 42.976
- trim_step_nominal: met on the schematic: 40.1419 mV (at most 50) at ss_cold_typ_rc
- trim_step: met on the schematic: 34.8041 mV (at most 50) at ff_hot_low_vdd sample 1; 20 values from 31.084 to 34.804
- trim_step_nominal: met on the schematic: 32.2669 mV (at most 50) at ff_hot_low_vdd
- trim_step: met on the schematic: 33.2822 mV (at most 50) at ss_hot_res_low sample 1; 20 values from 30.124 to 33.282
- trim_step_nominal: met on the schematic: 31.0293 mV (at most 50) at ss_hot_res_low
- trim_step: met on the schematic: 42.9682 mV (at most 50) at ss_rc_low sample 1; 20 values from 38.804 to 42.968
- trim_step_nominal: met on the schematic: 40.371 mV (at most 50) at ss_rc_low
- trim_step: met on the schematic: 34.2752 mV (at most 50) at ff_rc_high sample 1; 20 values from 30.491 to 34.275
- trim_step_nominal: met on the schematic: 31.5737 mV (at most 50) at ff_rc_high

pump (``pumpchar``)
-------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_typ_rc
     - ff_hot_low_vdd
     - ss_hot_res_low
     - ss_rc_low
     - ff_rc_high
   * - i_near_ua
     - 7.9932
     - 10.768
     - 10.07
     - 7.158
     - 14.293
   * - ro_mohm
     - 0.79145
     - 0.80057
     - 0.88245
     - 0.86783
     - 0.7266
   * - voc_v
     - 15.046
     - 17.34
     - 17.607
     - 14.932
     - 19.105
   * - f_settle_mhz
     - 19.12
     - 12.565
     - 13.854
     - 21.414
     - 7.5772
   * - fwd_max_v
     - 0.17887
     - 0.20761
     - 0.23118
     - 0.17536
     - 0.28908
   * - mos_max_v
     - 3.9342
     - 3.9936
     - 4.107
     - 3.913
     - 4.1726
   * - mim_max_v
     - 4.1677
     - 4.2192
     - 4.0758
     - 4.1249
     - 4.2351
   * - top_node_peak_v
     - 10.413
     - 10.497
     - 10.535
     - 10.3
     - 10.858


Failures
--------

No bench failed and no row was missed at the crossings in this run.
