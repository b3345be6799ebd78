ORIVA datasheet
===============

ORIVA is an 8.00 V bias generator on SKY130 for the drive and detection electrodes of a capacitive MEMS gyroscope interface. A nine-stage Dickson pump is clocked by a current-controlled ring VCO inside a proportional loop. The output is filtered, divided by 6.667 and compared with the 1.200 V reference by a transconductance controller, whose current sets the VCO frequency, so the pump clock is never gated and no tone falls below the pump frequency. A proportional loop leaves a static error that moves with process, supply and load. At start-up a 5-bit successive-approximation search adds a trim current to the controller until the divided output matches the reference, then freezes the code and stops the comparator clock.

Every figure in this datasheet names the run that made it. The analog blocks are transistor-level subcircuits on the kit's devices, and the pump is drawn and extracted (capacitance only). Figures marked model come from the Python model in ``model/``, whose parameters come from block simulations of the same corner and mismatch seed.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - VDDA, analog supply
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDD18, core supply
     - 1.71
     - 1.80
     - 1.89
     - V
   * - Junction temperature
     - -20
     - 27
     - 85
     - C
   * - VREF, from a source of at most 10 kOhm
     -
     - 1.200
     -
     - V
   * - CLK, calibration clock
     -
     - 1
     -
     - MHz
   * - Load current at VOUT, besides the feedback divider
     - 10
     - 10
     -
     - uA

The specification holds its rows at a 10 uA load. Below that load the proportional loop lets VOUT rise, and VOUT stays within 8.00 V +/- 100 mV only down to 9 uA at tt, 10 uA at ss_cold and 8 uA at ff_hot (Load sweep document, ``make load-sweep``). You must therefore load ORIVA with at least 10 uA over the corners.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - VDDA
     - supply
     - 3.0 to 3.6 V
     - analog rail, 5 V devices
   * - VDD18
     - supply
     - 1.71 to 1.89 V
     - core rail for the comparator and the logic
   * - VSS
     - supply
     - 0 V
     - ground and substrate
   * - VREF
     - input
     - 1.200 V
     - reference, gates only
   * - CLK
     - input
     - VDD18
     - calibration clock, 1 MHz
   * - RST_N
     - input
     - VDD18
     - active-low reset, a calibration starts on its release
   * - VOUT
     - output
     - 8.00 V
     - filtered high-voltage output
   * - DONE
     - output
     - VDD18
     - high once the trim code is frozen
   * - TRIM[4:0]
     - output
     - VDD18
     - frozen trim code

Calibration sequence
--------------------

RST_N must stay low until VDDA and VREF have settled. The search is also held while the internal ready flag is low, which needs the bias current up and VDDA above about 2.93 V (``bias`` testbench, 2.8 to 2.98 V at every corner), so a calibration never runs on a supply that is still ramping. The same flag holds the VCO's ring in one state until it rises, so the pump clock starts at a defined moment, full swing within 0.07 us at tt (``vcostart`` testbench, VCO note), and the pump does not run on a low supply.

.. list-table::
   :header-rows: 1

   * - Step
     - CLK cycles
     - Time at 1 MHz
   * - Code held at 01100 while the pump settles
     - 128
     - 128 us
   * - Each bit from the MSB: set, wait, one strobe, keep the bit while vfb is at or below VREF
     - 5 x 32
     - 160 us
   * - DONE rises, the half-LSB round cell switches on, the code freezes and the strobe stops
     -
     - 293 us after release in all, with the reset synchroniser

After DONE the loop runs on its own. DONE powers the comparator down (about 2 nA at tt, 0.12 uA at ff_hot, comparator note), no strobe reaches it, and the code never changes again until the next reset (``top`` testbench rows ``strobes_after_done`` and ``code_changes_after_done``). The trim holds at the VDDA at which it was made. The proportional loop's static error moves with supply, and at the low end of the range the driver rail is in dropout and follows VDDA (drvreg note), so VOUT follows a later change of VDDA. Release RST_N again to calibrate after a change of supply.

Output over temperature after one calibration
---------------------------------------------

The code is trimmed once, at the temperature of start-up, and then held while the part warms or cools within -20 to 85 C. The trim DAC's reference falls with temperature as the pump's strength rises (bias note), so the output at a held code moves by about 8 to 13 mV over the range on transistors (the two columns of the table below). With the code that calibration ends on at one end and the part at the other end, on transistors (``drifthold`` testbench, extracted pump, no mismatch, 1 ns steps, loop note; clean-clone CI of 92218d1):

.. list-table::
   :header-rows: 1

   * - Process and supply
     - Code
     - Calibrated at -20 C, at 85 C
     - Calibrated at 85 C, at -20 C
   * - tt, 3.3 V
     - 12
     - -11.3 mV
     - +1.7 mV
   * - ss_cold's, 3.0 V
     - 23
     - -10.9 mV
     - -0.9 mV
   * - ff_hot's, 3.6 V
     - 9
     - -6.4 mV
     - +1.5 mV

Over 20 mismatch seeds a corner the model's worst error after calibration at one end and holding at the other is 43.5, 36.9 and 36.2 mV at tt's, ss_cold's and ff_hot's process and supply in the same CI run (``drift`` bench, model note); in the clean-clone CI of 892def2 the model's output moved by -16.3 to +12.8 mV at a held code from -20 to 85 C.

Performance
-----------

The table below holds every row of the specification and the project's own rows, with the worst figure of each corner. It is generated from the sign-off run that it names. The driver-rail regulator's margin (``drvreg_stability``) is the worst of its loop from no load, with the pump's clock held, to 250 uA of driver load, at 3.3 V, 3.6 V and the corner's supply, and ``drvreg_light_load_stability`` the worst up to 50 uA (drvreg note).

.. include:: datasheet_table.rst

Rows that are not met yet are listed with their best figure and their reason in ``signoff/pending``, which CI prints. In this run every row of the specification is met. The stretch row for efficiency reads 9.05 % at tt against 10 %, and the project's own rows for a 3 % margin to the ratings, which the review of the calibrated circuit asks for, miss at ff_hot: 98.59 % over calibration (the comparator's ``xpsr_q``, drain to source) and 97.27 % over power-up (the kit interface buffer ``xbuf_trim3``, top note). ``signoff/oriva.toml`` ended in SIGNOFF OPEN, with only those pending rows open, and ``signoff/pump.toml`` in SIGNOFF PASS. The whole circuit is simulated in two runs: ``topup`` from power-up through the 128-cycle start wait, and ``top``, the calibration from the settled reset code with the 32-cycle bit wait (top note). The settled forward bias is read in the ripple testbench, whose 0.5 ns steps resolve the pump drivers' clock edges, which 5 ns steps misread (pump note); ``topup`` steps at most 5 ns and ``top`` at most 2 ns. Rows prefixed pump come from the pump's own configuration, the drawn pump alone.

Typical curves
--------------

The curves are drawn by ``scripts/curves.py`` from runs that ``make curves`` makes outside CI. They were made on the circuit of commit 5b2eef5, before the driver regulator's compensation was changed (drvreg note), and were not made again.

.. image:: curves/calibration.png
   :alt: Calibration at tt

Calibration at tt from the loop settled on the reset code (``signoff sim signoff/oriva.toml top --corner tt --at waves=1 -j 1``, extracted pump, the product's 32-cycle bit wait after a 4-cycle start wait, reltol 1e-3, drawn by ``scripts/curves.py`` alone from that run). The search tries codes 16, 8, 12, 14 and 13, each trial settling within 1 mV before its strobe, and DONE rises at 171.5 us on code 12, after which the half-LSB round cell lifts VOUT to 3.3 mV above 8.00 V. The power-up through the start wait (``topup``) has no curve yet.

.. image:: curves/step.png
   :alt: Response to a 10 mV reference step

Response of VOUT to VREF stepping 10 mV up and back (``step`` testbench with ``waves=1``, extracted pump, from the settled snapshot, at the testbench's own tolerance: 1e-3 at tt and ff_hot, 5e-4 at ss_cold). The loop is well damped at every corner, and the overshoot stays within 2.3 % of the step (loop note).

.. image:: curves/ripple_spectrum.png
   :alt: Output spectrum at tt

Spectrum of VOUT at tt over 20 us after 30 us of settling (``ripple`` testbench with ``waves=1``, extracted pump, Hann window). The largest line is the pump clock at 12.3 MHz with about 41 uV, and no tone between 600 kHz and the clock stands 20 dB above its neighbours. The rise below 600 kHz is the loop's remaining settling within the 20 us window, which a window of this length cannot resolve into lines.

.. image:: curves/noise.png
   :alt: Output noise density at tt

Output noise density at tt (``noise`` testbench with ``waves=1``, schematic with a linear stand-in for the pump and VCO, a .noise estimate). It falls from about 17 uV/rtHz at 10 Hz to about 1.1 uV/rtHz at 10 kHz and integrates to 190.5 uV rms from 10 Hz to 10 kHz.

.. image:: curves/error_histogram.png
   :alt: Output error before and after trim over 20 seeds

Output error over 20 mismatch seeds at each corner, before trim (at the reset code 01100) and after calibration (``model`` bench, 20 seeds a corner, ``make curves``; the same seeds as the CI run that the performance table names). Every seed ends within 34.1 mV of 8.00 V after trim.

Layout
------

.. image:: pump_layout.png
   :alt: Pump layout

The pump is drawn by ``layout/pump.tcl`` from the kit's device generators and covers 59,461 um2 (about 576 by 103 um). It has zero DRC errors and matches its schematic in LVS (``signoff run signoff/pump.toml``). The other blocks are not drawn yet.
