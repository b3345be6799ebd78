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

Every figure below comes from the schematic (no block is drawn yet) with the kit's models. `signoff sim signoff/oriva.toml BENCH --corner CORNER` reruns any testbench at one corner. The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -20 C, high R and C) and ff_hot (ff, 3.6 V, 85 C, low R and C).

Figures from one `signoff run signoff/oriva.toml` on a clean clone of the commit that added this table (all schematic). The top testbench runs the whole circuit from power-up through calibration, with the search RTL in Icarus.

| Figure | Limit | tt | ss_cold | ff_hot | Testbench |
|---|---|---|---|---|---|
| Output error after calibration | at most 100 mV | 2.5 mV | 14.5 mV | 0.6 mV | top |
| Final trim code | 2 to 29 | 9 | 17 | 5 | top |
| Calibration done, strobes and code changes after DONE | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 | top |
| Supply current after calibration (VDDA and VDD18) | at most 600 uA | 229 uA | 234 uA | 242 uA | top |
| Efficiency (stretch) | at least 10 % | 10.6 % | 11.4 % | 9.3 % | top |
| Worst device voltage against its rating | at most 100 % | 101.3 % (missed) | 94.9 % | 107.6 % (missed) | top |
| Worst n-well to substrate | 16 V | 11.17 V | 11.04 V | 11.36 V | top |
| Worst capacitor plate voltage | 5.0 V | 4.52 V | 4.50 V | 4.58 V | top |
| Settled pump clock | 8 to 21 MHz | 11.1 MHz | 13.8 MHz | 11.1 MHz | top |
| Ripple at VOUT, peak to peak | at most 2 mV | 0.10 mV | 0.19 mV | 0.14 mV | ripple |
| Overshoot, worse of a +10 mV and a -10 mV VREF step | at most 15 % | 1.9 % | 28.6 % (missed) | 2.5 % | step (1) |
| VCO headroom at the settled point | at least 30 % | | 69.1 % | | headroom |
| Largest trim step at VOUT | at most 50 mV | 40.3 mV | 38.3 mV | 43.1 mV | trimstep |
| Bias start-up to 90 % | at most 50 us | 6.0 us | 7.2 us | 4.9 us | bias |
| Bias VREF/R_u loop phase margin | at least 45 deg | 86.3 deg | 92.5 deg | 78.0 deg | bias |
| Driver regulator phase margin | at least 45 deg | 66.7 deg | 66.5 deg | 66.5 deg | drvreg |
| VDDA at which ready rises | 2.8 to 2.98 V | 2.93 V | 2.92 V | 2.93 V | bias |
| Filter capacitor half, steady state | at most 5.0 V | 4.38 V | 4.37 V | 4.42 V | filterac |

(1) From `signoff sim signoff/oriva.toml step` at each corner after the sign-off run, once the testbench gave each level 60 us instead of 30 us. The sign-off run with 30 us read 2.8 %, 19.0 % and 3.4 %.

The logic testbench (21,109 checks, 0 failures) and the reset test (0 unknown outputs in 2,019 samples) pass, and the flow gives 498.7 ns of setup slack, 0.165 ns of hold slack and no routing violation. The top run took 23 to 26 minutes a corner. Its search RTL is built with a 40-cycle start wait and 12-cycle bit waits to keep it that short, while the product default is 128 and 32 cycles.

The two missed rows are on the pending list with what is known of their cause. The model rows (trimmed error, model agreement) and the noise estimate are not built yet.

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`, which CI prints.

## Running it

You need the machine's EDA tools (ngspice 45 with d_cosim, Icarus Verilog, the SKY130 kit under `$PDK_ROOT`) and `signoff`, the project's sign-off command, which is installed on the machine and is not part of this repository. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the pending list.

Set up and run a power-up and calibration at the typical corner, which prints the output error, the final code, the supply current and the device stress:

```
make build
make typical
```

Run the measurement tests and the whole sign-off, as CI does:

```
make test
make signoff
```

`make power-order` runs the top testbench with VDDA and with VDD18 200 us late, at tt and ff_hot.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block, and the top level `oriva` |
| `rtl/` | the calibration search in SystemVerilog |
| `benches/` | ngspice testbenches, and the d_cosim wrapper of the search |
| `scripts/` | the device stress measurement |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `tests/` | tests of the measurement code, their cases and the planted faults |
| `doc/` | design review table and design notes |
