Output filter
=============

Design
------

The filter holds a 30 pF reservoir C_o at vpump, a 60 kOhm res_high_po R_f
from vpump to vout, and 40 pF C_f at vout. Each capacitor is a cap_mim_m3_1
under a cap_mim_m3_2 in series, each half twice the value (60 pF and 80 pF).
The second pole, as the loop sees it from the pump current, is at
C_T / (R_f C_o C_f) with C_T = C_o + C_f.

The middle plate of each pair is tied through four res_xhigh_po segments of
500 kOhm (2 MOhm) to a tap of a 16 MOhm string of its own from VOUT (20
segments of 800 kOhm, 0.5 uA). The reservoir plate goes to tap 11 (4.4 V) and
the output plate to tap 10 (4.0 V). The plate has no DC path of its own, so
without the tie leakage would set the split and one half could exceed 5.0 V.
The tie carries no DC current, so the string is not loaded. Its time constant
with the two halves is 240 us for C_o and 320 us for C_f, so during fast
transients the split is still set by the capacitors.

Results
-------

The filterac testbench holds vpump at 8.72 V through 1 MH and injects an AC
current there. vout carries the divider and a 10 uA load. The pole is where
the transimpedance from the injected current to vout lags by 135 deg.

==============================  ==========  ==========  ==========
Figure (filterac)               tt          ss_cold     ff_hot
==============================  ==========  ==========  ==========
Second pole                     156.7 kHz   127.3 kHz   198.1 kHz
vpump to vout at 10.5 MHz       -44.0 dB    -45.8 dB    -42.0 dB
vout                            7.966 V     7.911 V     8.024 V
C_o upper half                  4.33 V      4.36 V      4.30 V
C_o lower half                  4.39 V      4.36 V      4.42 V
C_f upper half                  3.98 V      3.95 V      4.01 V
C_f lower half                  3.99 V      3.96 V      4.02 V
==============================  ==========  ==========  ==========

These figures come from ``signoff sim signoff/oriva.toml filterac --corner C``
on the schematic with the plate string above. The worst half, 4.42 V at ff_hot,
is the own row ``filter_plate_split`` (at most 5.0 V).

The pole moves with the resistor and capacitor corners, from -19 % at ss_cold
to +26 % at ff_hot. The pumpchar testbench, with the real pump on this filter,
gave 0.114 mV, 0.069 mV and 0.167 mV of ripple at vout over one period at
10.5 MHz (tt, ss_cold, ff_hot).

The C_o upper half carries vpump less its tap, so it stays near 4.3 V for the
vpump range of the loop.

Failures and fixes
------------------

The first filter tied its plates to a tap of the feedback divider, and their
relaxation current shifted VOUT during calibration (loop note). The plates now
have a string of their own.

Not run
-------

No transient of start-up or of a load step was run on the filter alone.
