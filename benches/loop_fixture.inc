* Regulation loop at a fixed trim code

* Pick the code that calibration reaches at this supply's corner
* Each is the code whose output with the round cell on lies within half a step of 8.00 V in this
* loop (loop note), so the search, which keeps a bit while the output without the round cell is
* at or below 8.00 V, ends on it.
.param code={vdd < 3.15 ? 23 : (vdd > 3.45 ? 9 : 12)}
.include loop_circuit.inc

* Start at the settled point
* The node voltages come from the end of a settled run at each corner (make loop-snapshot), so
* the testbenches need no time to settle from a rough start.
.include loop_snapshot.inc
