* Regulation loop at a fixed trim code

* Pick the code that calibration reaches at this supply's corner
* At tt and ff_hot (3.6 V) these are the codes that the top testbench's search ends on. At ss_cold
* (3.0 V) the search ends on code 28 at 8.071 V, while this fixture puts code 24 at 8.006 V; the
* cause of the difference is open, and ss_cold runs code 24, the code nearest 8.00 V here.
.param code={vdd < 3.15 ? 24 : (vdd > 3.45 ? 6 : 11)}
.include loop_circuit.inc

* Start at the settled point
* The node voltages come from the end of a settled run at each corner (make loop-snapshot), so
* the testbenches need no time to settle from a rough start.
.include loop_snapshot.inc
