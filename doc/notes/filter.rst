Output filter
=============

Design
------

The filter holds a 30 pF reservoir C_o at vpump, a 60 kOhm res_high_po R_f
from vpump to vout, and 40 pF C_f at vout. Each capacitor is a cap_mim_m3_1
under a cap_mim_m3_2 in series, each half twice the value (60 pF and 80 pF).
The second pole, as the loop sees it from the pump current, is at
C_T / (R_f C_o C_f) with C_T = C_o + C_f.

The middle plate of each pair is tied to vmid through four res_xhigh_po
segments of 500 kOhm (2 MOhm). The plate has no DC path of its own, so without
the tie leakage would set the split and one half could exceed 5.0 V. The tie
carries no DC current, so vmid is not loaded. Its time constant with the two
halves is 240 us for C_o and 320 us for C_f, so during fast transients the
split is still set by the capacitors.

Results
-------

The filterac testbench holds vpump at 8.72 V through 1 MH and injects an AC
current there. vout carries the divider and a 10 uA load. The pole is where
the transimpedance from the injected current to vout lags by 135 deg.

==============================  ==========  ==========  ==========
Figure (filterac)               tt          ss_cold     ff_hot
==============================  ==========  ==========  ==========
Second pole                     156.6 kHz   127.2 kHz   197.9 kHz
vpump to vout at 10.5 MHz       -44.0 dB    -45.8 dB    -42.0 dB
vout                            7.995 V     7.939 V     8.055 V
vmid                            4.009 V     3.981 V     4.039 V
C_o upper half                  4.71 V      4.74 V      4.68 V
C_o lower half                  4.01 V      3.98 V      4.04 V
C_f upper half                  3.99 V      3.96 V      4.02 V
C_f lower half                  4.01 V      3.98 V      4.04 V
==============================  ==========  ==========  ==========

The pole moves with the resistor and capacitor corners, from -19 % at ss_cold
to +26 % at ff_hot. The pumpchar testbench, with the real pump on this filter,
gave 0.114 mV, 0.069 mV and 0.167 mV of ripple at vout over one period at
10.5 MHz (tt, ss_cold, ff_hot).

The C_o upper half carries vpump less vmid. It has 0.3 V of margin to the
5.0 V rating at 8.72 V and would reach 5.0 V with vpump settled near 9.3 V.

Failures and fixes
------------------

No design failure was met. The plate voltages depend on the divider's vmid
tap, and the figures above are for the divider as it stands.

Not run
-------

No transient of start-up or of a load step was run on the filter alone.
