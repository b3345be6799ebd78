Crossings
=========

This file is written by ``scripts/crossings.py`` (``make crossings``) and is committed with it.

Each block's shortest testbench is run once at the crossings that the specification's ranges allow,
outside CI, with the benches and rows of ``signoff/oriva.toml``, so the pump is its extracted layout and
every other block its schematic. A row that a
bench carries (its limit is the specification's or the configuration's own) is judged by ``signoff sim``
at every crossing, and its verdict is copied below as printed. Rows with mismatch samples run their
samples at each crossing.

Run: ``python3 scripts/crossings.py -j 2``.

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
   * - phase_margin_deg
     - 65.971
     - 67.086
     - 67.392
     - 65.327
     - 67.603
   * - vdrv_v
     - 2.991
     - 2.9888
     - 3.1014
     - 2.991
     - 3.1023
   * - vdrv_heavy_v
     - 2.9851
     - 2.9815
     - 3.1004
     - 2.9851
     - 3.1014
   * - iq_ua
     - 5.2285
     - 5.2403
     - 5.6408
     - 5.4045
     - 5.999


Rows:

- drvreg_stability: met: 65.971 deg (at least 45) at ss_cold_typ_rc
- drvreg_stability: met: 67.0863 deg (at least 45) at ff_hot_low_vdd
- drvreg_stability: met: 67.3919 deg (at least 45) at ss_hot_res_low
- drvreg_stability: met: 65.327 deg (at least 45) at ss_rc_low
- drvreg_stability: met: 67.6032 deg (at least 45) at ff_rc_high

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
     - 161.78
     - 150.08
     - 202.42
     - 213.5
     - 118.1
   * - vout_v
     - 7.9894
     - 7.9327
     - 8.0386
     - 8.0738
     - 7.8486


Rows:

- filter_plate_split: met on the schematic: 4.398496 V (at most 5) at ss_cold_typ_rc
- filter_plate_split: met on the schematic: 4.367282 V (at most 5) at ff_hot_low_vdd
- filter_plate_split: met on the schematic: 4.425599 V (at most 5) at ss_hot_res_low
- filter_plate_split: met on the schematic: 4.445016 V (at most 5) at ss_rc_low
- filter_plate_split: met on the schematic: 4.399103 V (at most 5) at ff_rc_high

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
     - 2.566
     - 3.7915
     - 3.15
     - 2.4522
     - 3.9226
   * - f27_mhz
     - 37.392
     - 48.108
     - 42.802
     - 37.259
     - 48.684
   * - duty_pct
     - 52.037
     - 53.003
     - 52.68
     - 52.024
     - 52.164
   * - kico_mhz_per_ua
     - 1.4426
     - 1.8784
     - 1.6653
     - 1.4498
     - 1.8915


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
     - 7.1848
     - 5.7078
     - 5.7181
     - 7.1706
     - 4.9135
   * - phase_margin_deg
     - 88.807
     - 84.203
     - 75.242
     - 83.716
     - 88.597
   * - ready_rise_v
     - 2.919
     - 2.919
     - 2.9223
     - 2.9155
     - 2.9435
   * - idac_ua
     - 1.9667
     - 1.756
     - 2.1695
     - 2.3063
     - 1.5496
   * - ictl_ua
     - 2.758
     - 2.1846
     - 2.9593
     - 3.2219
     - 1.9244


Rows:

- bias_startup: met on the schematic: 7.184762 us (at most 50) at ss_cold_typ_rc
- bias_stability: met on the schematic: 88.80665 deg (at least 45) at ss_cold_typ_rc
- ready_supply_threshold: met on the schematic: 2.918983 V (at least 2.8, at most 2.98) at ss_cold_typ_rc
- bias_startup: met on the schematic: 5.707759 us (at most 50) at ff_hot_low_vdd
- bias_stability: met on the schematic: 84.20279 deg (at least 45) at ff_hot_low_vdd
- ready_supply_threshold: met on the schematic: 2.918991 V (at least 2.8, at most 2.98) at ff_hot_low_vdd
- bias_startup: met on the schematic: 5.718078 us (at most 50) at ss_hot_res_low
- bias_stability: met on the schematic: 75.2419 deg (at least 45) at ss_hot_res_low
- ready_supply_threshold: met on the schematic: 2.922253 V (at least 2.8, at most 2.98) at ss_hot_res_low
- bias_startup: met on the schematic: 7.170621 us (at most 50) at ss_rc_low
- bias_stability: met on the schematic: 83.71621 deg (at least 45) at ss_rc_low
- ready_supply_threshold: met on the schematic: 2.915547 V (at least 2.8, at most 2.98) at ss_rc_low
- bias_startup: met on the schematic: 4.913519 us (at most 50) at ff_rc_high
- bias_stability: met on the schematic: 88.59679 deg (at least 45) at ff_rc_high
- ready_supply_threshold: met on the schematic: 2.943521 V (at least 2.8, at most 2.98) at ff_rc_high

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
     - 0.49388
     - 0.44272
     - 0.54673
     - 0.57836
     - 0.3947
   * - max_step_ua
     - 0.49639
     - 0.44672
     - 0.55087
     - 0.581
     - 0.39929
   * - min_step_ua
     - 0.49204
     - 0.44082
     - 0.54445
     - 0.57609
     - 0.39283
   * - code_vdd18_off
     - -2.4328e-12
     - -4.4768e-11
     - -3.2718e-11
     - -7.3373e-13
     - -1.3856e-10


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
     - 0.04241
     - 0.044453
     - 0.045535
     - 0.044971
     - 0.043565
   * - idle_ua
     - 2.5865
     - 2.5698
     - 2.8931
     - 2.9728
     - 2.4035
   * - device_max_v
     - 1.7444
     - 1.7418
     - 1.841
     - 1.747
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
     - 37.23..42.091(sigma 1.29)
     - 40.012..45.114(sigma 1.31)
     - 39.861..44.011(sigma 1.09)
     - 37.546..42.092(sigma 1.2)
     - 39.089..44.247(sigma 1.35)


Rows:

- trim_step: met on the schematic: 42.0907 mV (at most 50) at ss_cold_typ_rc sample 12; 20 values from 37.23 to 42.091
- trim_step: met on the schematic: 45.1135 mV (at most 50) at ff_hot_low_vdd sample 12; 20 values from 40.012 to 45.114
- trim_step: met on the schematic: 44.011 mV (at most 50) at ss_hot_res_low sample 12; 20 values from 39.861 to 44.011
- trim_step: met on the schematic: 42.0923 mV (at most 50) at ss_rc_low sample 12; 20 values from 37.546 to 42.092
- trim_step: met on the schematic: 44.2466 mV (at most 50) at ff_rc_high sample 12; 20 values from 39.089 to 44.247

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
     - 8.3259
     - 11.008
     - 10.257
     - 7.3882
     - 14.606
   * - ro_mohm
     - 0.79494
     - 0.80254
     - 0.88178
     - 0.86844
     - 0.73109
   * - voc_v
     - 15.339
     - 17.554
     - 17.764
     - 15.136
     - 19.399
   * - f_settle_mhz
     - 17.542
     - 12.028
     - 13.271
     - 19.78
     - 7.4124
   * - fwd_max_v
     - 0.19041
     - 0.23211
     - 0.24678
     - 0.18517
     - 0.31716
   * - mos_max_v
     - 3.9808
     - 4.0267
     - 4.1409
     - 3.9641
     - 4.1929
   * - mim_max_v
     - 3.9903
     - 4.0447
     - 4.0327
     - 3.9645
     - 4.1672
   * - top_node_peak_v
     - 10.475
     - 10.55
     - 10.591
     - 10.36
     - 10.914


Failures
--------

No bench failed and no row was missed at the crossings in this run.
