* Regulation loop at the code of a calibration at the other end of the temperature range

* Code that calibration ends on at cal_temp, at each corner's process and supply
* The testbench runs at the other end. Each code's output at cal_temp, with the round cell on,
* lies within half a step of 8.00 V in this loop (loop note), so the search ends on it there.
.param cal_temp=-20
.param code_cold={vdd < 3.15 ? 23 : (vdd > 3.45 ? 9 : 12)}
.param code_hot={vdd < 3.15 ? 23 : (vdd > 3.45 ? 9 : 12)}
.param code={cal_temp < 30 ? code_cold : code_hot}
.include loop_circuit.inc
