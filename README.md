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

Every figure below comes from the schematic (no block is drawn yet) with the kit's models, and names the run that made it. `signoff sim signoff/oriva.toml BENCH --corner CORNER` reruns any of them. The corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -20 C, high R and C) and ff_hot (ff, 3.6 V, 85 C, low R and C).

RESULTS_TABLE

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
