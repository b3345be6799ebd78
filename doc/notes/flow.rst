Trim search flow
================

Design
------

The trim search RTL (``rtl/oriva_cal.sv``) is placed and routed on sky130hd by
the stock OpenROAD-flow-scripts flow. You run it from the project root::

    bash flow/run_flow.sh

The script empties ``build/flow/``, runs ``make -f $FLOW_HOME/Makefile finish``
with ``flow/config.mk`` as the design configuration and ``build/flow/`` as the
work area, and then reads its figures from the flow's own reports of that run.
Nothing is written into the repository or into ``$FLOW_HOME``. The make log is
``build/flow/flow.log``, and the layout is
``build/flow/results/sky130hd/oriva_cal/base/6_final.gds``.

The script exits non-zero when the flow fails, when an expected result or
report is missing, or when a figure cannot be read. A clean run ends with these
lines:

==================== ============================================================
Figure               Source
==================== ============================================================
``setup_slack_ns``   ``finish__timing__setup__ws`` in ``logs/.../6_report.json``
``hold_slack_ns``    ``finish__timing__hold__ws`` in ``logs/.../6_report.json``
``route_violations`` ``detailedroute__route__drc_errors`` in
                     ``logs/.../5_2_route.json``, checked against the entries of
                     ``reports/.../5_route_drc.rpt``
==================== ============================================================

Both slacks are the worst over the slow and fast corners, because the final
timing step loads both corners in one session.

Settings
--------

======================== =================================== ============================================
Setting                  Value                               Reason
======================== =================================== ============================================
``SYNTH_HDL_FRONTEND``   ``slang``                           The RTL uses typed parameters, an enum and
                                                             size casts. read_slang is built into Yosys
``CORNERS``              ``slow fast``                       Repair and report both corners, not only
                                                             the typical Liberty of the platform
``SLOW_LIB_FILES``       ``sky130_fd_sc_hd__ss_100C_1v60``
``FAST_LIB_FILES``       ``sky130_fd_sc_hd__ff_n40C_1v95``
``HOLD_SLACK_MARGIN``    0.05 ns                             Keeps the repaired hold paths above zero
                                                             after extraction
``SETUP_SLACK_MARGIN``   0.05 ns
``DIE_AREA``             64 um x 64 um                       About 54 % cell utilisation in the core
``CORE_AREA``            6 um to 58 um on both axes
``PLACE_DENSITY``        0.65                                Must stay above the core utilisation
``NUM_CORES``            2                                   The machine is shared
``TMPDIR``               ``/tmp``                            Set by the script
======================== =================================== ============================================

The 5 % derate is applied in ``flow/oriva_cal.sdc`` with ``set_timing_derate
-early 0.95`` and ``set_timing_derate -late 1.05``. The flow carries it into
``6_final.sdc``, and the script fails if it is not found there.

Constraints
-----------

The calibration clock ``clk`` has a 1000 ns period, 0.2 ns setup and 0.05 ns
hold uncertainty. Every input is driven by a ``sky130_fd_sc_hd__buf_4`` and
every output carries 10 fF.

======================== ================================================================
Port                     Constraint
======================== ================================================================
``cmp``                  Input delay 400 ns max, 2 ns min. The comparator result is read
                         one cycle after the registered strobe
``strobe, done, trim``   Output delay 200 ns max, 0 ns min
``ready, rst_n``         Maximum delay of 500 ns with clock latency ignored, and no hold
                         or removal check. ``ready`` passes two synchroniser flops and
                         ``rst_n`` has no phase relation to ``clk``
======================== ================================================================

Results
-------

The whole script took 101 s to 104 s of wall time on two cores, over two
runs of the final settings.

====================== ========== ==========================================================
Figure                 Value      Worst path
====================== ========== ==========================================================
``setup_slack_ns``     498.657    ``rst_n`` to an asynchronous set pin, slow corner
``hold_slack_ns``      0.1653     ``ready_meta`` to ``ready_sync``, fast corner
``route_violations``   0
====================== ========== ==========================================================

The worst clocked setup path (``cmp`` to ``trim[0]``) has about 598 ns of slack.
The layout holds 25 flip-flops and 155 cell instances, tap cells included and
filler cells not.

Failures met
------------

The first run stopped with ``no hold slack in 6_finish.rpt``. The stock finish
report prints ``report_worst_slack`` for setup only, so the hold figure cannot
be read there. The script now reads both slacks from the finish step's
metrics file, where the flow records setup and hold separately.

The flow's ``make lvs`` fails as installed, so the script never runs it.
