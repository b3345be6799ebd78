# ORIVA

ORIVA is an 8.00 V bias generator on SKY130 for the drive and detection electrodes of a capacitive MEMS gyroscope interface. It runs from a 3.0 to 3.6 V analog supply and a 1.8 V core supply. A nine-stage Dickson pump is clocked by a current-controlled ring VCO inside a proportional loop, so the pump clock is never gated and no tone falls below the pump frequency. The static error that a proportional loop leaves is trimmed out once at start-up by a 5-bit successive-approximation search, which then freezes the code and stops the comparator clock.

```
 VDDA                          vdrv
  |   +--------+          +-------------------+ vpump +--------+ VOUT 8.00 V
  +-->| drvreg |--------->| pump              |------>| filter |--+--> 10 uA
  |   +--------+          | 10 diodes, 9 caps |       +--------+  |
  |                       +-------------------+                   |
  |   +------+   ictl  +-----+   clk  ^            +---------+    |
  +-->| bias |-+------>| vco |--------+     vfb <--| divider |<---+
      +------+ |       +-----+                 |   +---------+
          |    |           ^                   |
          |    |      +--------+   VREF        |
          |    +----->| gmctrl |<--------------+
          |    |      +--------+               |
          |    |      +--------+          +--------+
          |    +----->|  tdac  |          |  comp  |<-- VREF
          |           +--------+          +--------+
          | ready         ^ TRIM, DONE     cmp |  ^ strobe
          |           +-----------------------------+
          +---------->| oriva_cal SAR (CLK, RST_N)  |
                      +-----------------------------+
```

Every analog block is a hand-written SPICE subcircuit in `blocks/`, on the kit's devices (`sky130_fd_pr`), and `blocks/oriva.spice` wires them together with the estimated loads of the nets between them. The search is `rtl/oriva_cal.sv`. The design and its failures are described block by block in `doc/notes/`, and `doc/design_review.rst` lists the findings of the plan's reviews with the runs that cover them.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog rail, 5 V devices |
| VDD18 | supply | 1.71 to 1.89 V | core rail for the comparator and the logic |
| VSS | supply | 0 V | ground and substrate |
| VREF | input | 1.200 V | reference, 10 kOhm source impedance, gates only |
| CLK | input | VDD18 | calibration clock, 1 MHz |
| RST_N | input | VDD18 | active-low reset, a calibration starts on its release |
| VOUT | output | 8.00 V | filtered high-voltage output, 10 uA load |
| DONE | output | VDD18 | high once the trim code is frozen |
| TRIM[4:0] | output | VDD18 | frozen trim code |

RST_N must stay low until VDDA and VREF have settled. The search is also held while the internal ready flag is low, which needs the bias current up and VDDA above about 2.93 V, so a calibration never runs on a supply that is still ramping. After release the search holds the code at 01100 for 128 CLK cycles while the pump settles, then tries each bit from the MSB for 32 cycles, strobes the comparator once and keeps the bit only while vfb is at or below VREF. After the LSB it raises DONE, which switches on a half-LSB round cell, freezes the code and stops the strobe. At 1 MHz this takes 293 us.

## Results

Figures come from the kit's models, on the schematic except where the pump is drawn. The pump is drawn and extracted (`layout/pump.tcl`, capacitance only), and every testbench of `signoff/oriva.toml` simulates its extracted netlist. `signoff sim signoff/oriva.toml BENCH --corner CORNER` reruns any testbench at one corner. The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -20 C, high R and C) and ff_hot (ff, 3.6 V, 85 C, low R and C).

![Pump layout](doc/pump_layout.png)

The drawn pump (`signoff run signoff/pump.toml` in a clean-clone `.ci/run`, SIGNOFF PASS) has zero DRC errors in the kit's KLayout deck and in Magic's full rules, matches its schematic in LVS, and covers 59,461 um2 (about 576 by 103 um). Its planted fault, every diode's well tied to its upstream node, is caught by LVS.

| Figure | Limit | tt | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|---|
| Pump device voltage against its rating, from power-up, settled and at 4 MHz | at most 100 % | 83.7 % | 86.0 % | 85.7 % | extracted pump, `pumpstress` (`signoff run signoff/pump.toml`, SIGNOFF PASS) |
| Output error after calibration | at most 100 mV | 7.3 mV (code 11) | 9.1 mV (code 24) | 7.0 mV (code 6) | extracted pump, `top` from the settled reset code, product bit wait |
| Output error after calibration, worst of 20 mismatch seeds | at most 100 mV | 40.3 mV (codes 9 to 12) | 32.9 mV (codes 21 to 24) | 35.0 mV (codes 5 to 7) | model on block figures of the extracted pump and the schematic, `model` |
| Output error before trim, 20 seeds (printed) | none | 6.7 to 77.6 mV | 220.4 to 303.4 mV low | 165.0 to 244.3 mV high | model, `model` |
| Model's settled clock against the transistor loop | at most 20 % | 0.10 % | 1.11 % | 0.15 % | model and extracted pump, `agree` |
| Supply current after calibration | at most 600 uA at tt | 258.0 uA | 291.0 uA | 264.7 uA | extracted pump, `top` |
| Device voltage against its rating, calibration | at most 100 % | 96.5 % | 89.8 % | 99.4 % | extracted pump, `top` (top note) |
| Device voltage against its rating, power-up through the start wait | at most 100 % (own row) | 93.3 % | 89.4 % | 97.6 % | extracted pump, `topup` |
| The same two, with the 3 % margin of the design review | at most 97 % (own rows) | met | met | 99.4 % and 97.6 %, not met | `top`, `topup` (pending) |
| Output settled at the end of the start wait | at most 10 mV (own row) | 1.5 mV | 1.0 mV | 0.7 mV | extracted pump, `topup` |
| Output settled at each decision, worst of five | at most 10 mV (own row) | 0.8 mV | 9.6 mV | 0.6 mV | extracted pump, `top` |
| Ripple at VOUT, worst single clock period | at most 2 mV | 0.086 mV | 0.029 mV | 0.138 mV | extracted pump, `ripple` from the settled snapshot (loop note) |
| Forward bias of any junction, settled | at most 400 mV | 261.1 mV | 263.5 mV | 252.8 mV | extracted pump, `ripple` (pump note) |
| Overshoot, worse of a +10 mV and a -10 mV VREF step | at most 15 % | 0.52 % | 0.41 % | 1.70 % | extracted pump, `step` from the settled snapshot, reltol 1e-3 at tt and ff_hot and 5e-4 at ss_cold (loop note) |
| VCO headroom at 3.0 V | at least 30 % | | 67.3 % | | extracted pump, `headroom` from the settled snapshot |
| Largest trim step at VOUT, 20 mismatch seeds | at most 50 mV | 42.6 mV | 42.1 mV | 44.1 mV | schematic, `trimstep` |
| Output noise, 10 Hz to 10 kHz (stretch) | at most 300 uV rms at tt | 199.8 uV rms | | | schematic with a linear pump and VCO, a `.noise` estimate, `noise` (noise note) |
| Efficiency (stretch) | at least 10 % at tt | 9.41 % | | | extracted pump, `top` |
| Filter capacitor half, steady state | at most 5.0 V | 4.39 V | 4.36 V | 4.42 V | schematic, `filterac` |
| Comparator offset sigma, 20 seeds | 2 mV budget | 1.15 mV | 1.01 mV | 1.35 mV | schematic, `compoffset --samples 20` (comparator note) |
| Divider ratio sigma at 8 V, 20 seeds | 0.2 % budget | 0.185 % | 0.185 % | 0.185 % | schematic, `divratio --samples 20` (divider note) |

Every figure down to the filter row comes from the clean-clone `.ci/run` of commit 1fadde1 on an eight-core machine with HOME empty and `PATH=/usr/local/bin:/usr/bin:/bin` (exit 0 after 91 min; SIGNOFF OPEN for `signoff/oriva.toml`, with only the rows of `signoff/pending` open, and SIGNOFF PASS for `signoff/pump.toml`; sign-off CPU time 567.9 min, wall time 90.0 min). That run is over the project's bar of 45 minutes (pending `ci_run_time`); for its last 37 minutes, up to four study runs of the top testbench shared the machine; each was started on a core that the sign-off had left idle, but the sign-off's fault runs, which came last and took 101 s, may have brought the machine briefly above eight ngspice runs. The pump row comes from the same run. The last two rows are block runs outside CI. The commits after 1fadde1 change the documentation, the wording of the pending list, and the search build of the comparator stress testbench, which no row runs, through a `CAL_BIT_WAIT` define in the co-simulation wrapper that the top testbenches' builds leave undefined; a clean clone of 8b4b240, the last of them that changes more than documentation, ran `make venv`, `make build` and `make test` (120 passed, 47 s) with HOME empty and the system PATH, but not the sign-off. The datasheet's performance table (`doc/datasheet.rst`) gives every row of that run with its margin. Commit 98853a8 and the commits after it give the VCO a defined start (the bias block's new `run` output, the `vcostart` testbench for the `vco_start` row, VCO note), settle the loop snapshot again and tie the start hold released in the DC testbenches. A clean-clone `.ci/run` of 98853a8 was stopped after 72 minutes, when `trimstep` had found false operating points at ss_cold with the hold's flag on the VCO; the final commit has not run the whole `.ci/run`. Its `vcostart`, `vcocurve`, `trimstep`, `model` and `noise` figures come from single-bench runs recorded in the VCO note, its `topup` figures from a run at three corners recorded in the top note (at ss_cold `start_settled` has no figure, pending), and from the stopped CI, which ran the hold everywhere but in those DC testbenches' fix: `top` at tt (code 11, 0.76 mV, ratings 96.23 %, every decision within 0.84 mV), `ripple` (0.086, 0.030 and 0.139 mV), `step` at tt and ff_hot (overshoot 1.37 and 2.20 %), `headroom` (67.4 %) and `agree` (0.09, 1.16 and 0.12 %).

The crossings of process, supply, temperature and passives are recorded in `doc/crossings.rst` (`make crossings`), where every row that a block's testbench carries is met, the trim step reaching at most 45.1 mV.

The loop testbenches (`step`, `ripple`, `headroom`) start every node from a settled snapshot of the loop at each corner, which `make loop-snapshot` writes to `benches/loop_snapshot.inc` (loop note). Run it again after any change to the circuit; after a small change `make loop-snapshot-refresh` settles it again in 40 us from where it was, as it did for the VCO's start hold. The calibration testbench's snapshot (`make cal-snapshot`) was made again with that hold (loop note).

The whole circuit is simulated in two runs, both on the extracted pump with the search RTL in Icarus and a damped trapezoidal rule (`xmu` 0.35) at reltol 1e-3 (top note). `topup` runs from power-up through the product's 128-cycle start wait and shows the output settled at its end; `top` calibrates from that settled state at the reset code, with the product's 32-cycle bit wait, and shows the output settled at every decision. The top testbench's 5 ns steps carry a whole clock edge of the pump's drivers, which misreads the forward bias of their stack nodes (pump note), so the settled forward bias row is read in the ripple testbench, whose 0.5 ns steps resolve those edges.

The Python model in `model/` carries the start-up and calibration record that is too long for the transistor testbenches. Each run simulates the blocks that it needs at its corner and mismatch seed and prints the output error after calibration (model note). At the slow, cold crossing with low MIM capacitance the model's search runs out of trim range (Trim range document). The one change that fits it in the model, a larger Gm and DAC unit, stopped the VCO in the top testbench and was not kept (gmctrl note).

Rows that are not met yet, parts that are not built yet and the known hazards are listed in `signoff/pending`, which CI prints. The Python model is in `model/` and the datasheet in `doc/datasheet.rst`.

## Running it

You need the machine's EDA tools (ngspice 45 with d_cosim, Icarus Verilog, the SKY130 kit under `$PDK_ROOT`), Python 3.11 or later with its venv module, and `signoff`, the project's sign-off command, which is installed on the machine and is not part of this repository. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

Every make target that runs Python first builds a virtual environment in `build/venv` with the versions pinned in `requirements.txt`, and puts it first on the path of its commands, because the machine's Python can lack these packages or refuse `pip install`. The sign-off's command benches and post scripts call `python3` by name, so they use it too. pytest runs the measurement tests. numpy and scipy carry the Python model behind the model and agree benches. matplotlib draws the datasheet's curves. The environment is built again whenever `requirements.txt` changes, and `.ci/run` builds it with `make venv` after it installs make and the venv module from Debian where they are missing. The pump plot alone runs on the EDA tools' own Python (`$PYTHON_EXE`), which has the klayout module.

Set up and run the power-up and the calibration at the typical corner (`topup`, then `top`), which print the settled output at the end of the start wait, the output error, the final code, the supply current and the device stress:

```
make build
make typical
```

Build the pump layout from source (`make layout`, part of `make build`, which needs Magic), then run the measurement tests and the whole sign-off on both configurations, as CI does:

```
make test
make signoff
```

`make power-order` runs the power-up testbench with VDDA and with VDD18 200 us late, at tt and ff_hot, through the start wait. `make load-sweep` runs the closed loop at output loads from 10 uA down to none at tt, ss_cold and ff_hot, two runs at a time for about 70 minutes, and writes `doc/load_sweep.rst`. The loop keeps VOUT within 8.00 V +/- 100 mV down to 9 uA at tt, 10 uA at ss_cold and 8 uA at ff_hot, so you must load ORIVA with at least 10 uA (loop note).

`make curves` runs the testbenches behind the datasheet's curves outside CI, each in its own folder under `build/curves/`, and draws the PNGs of `doc/curves/` from them with `scripts/curves.py`, which needs matplotlib from the environment. The top, step and ripple testbenches write their waveforms as ASCII raw files only when they are run with `--at waves=1`, so CI runs them as before, and `--at span=` lengthens the ripple window for the spectrum. The noise testbench writes `noise_waves.raw` with `--at waves=1`, its output density corrected as its figure is, and the error histograms read `spec/values.csv` of the model bench at 20 seeds. A curve whose run is missing fails the target after the others are drawn.

`make trim-range` reruns the model at the slow crossings and writes `doc/trim_range.rst`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block, and the top level `oriva` |
| `rtl/` | the calibration search in SystemVerilog |
| `benches/` | ngspice testbenches, and the d_cosim wrapper of the search |
| `scripts/` | the device stress measurement |
| `model/` | the Python model of the loop and the calibration, and its command testbenches |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | tests of the measurement code, their cases and the planted faults |
| `layout/` | the pump layout script and its plot |
| `doc/` | design review table, design notes and the crossing runs |
