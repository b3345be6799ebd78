Kit resistor and switch noise in .noise
* Each resistor under test sits in series with a silent 100 kOhm to ground, and the noise is
* read at their tap, where a noisy 100 kOhm alone gives sqrt(4kT 100k)/2, about 20 nV/rtHz.

* Plain resistor for reference
vplain plain_top 0 1 ac 1
rplain plain_top plain_tap 100k
rplain_load plain_tap 0 100k noisy=0

* res_high_po, 100 kOhm
vhigh high_top 0 1 ac 1
xhigh high_top high_tap 0 sky130_fd_pr__res_high_po w=1.41 l=450
rhigh_load high_tap 0 100k noisy=0

* res_xhigh_po, 100 kOhm, the divider's unit
vxhigh xhigh_top 0 1 ac 1
xxhigh xhigh_top xhigh_tap 0 sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
rxhigh_load xhigh_tap 0 100k noisy=0

* Fully-on nfet_g5v0d10v5 carrying 3 uA from 1 MOhm
vswitch switch_top 0 3 ac 1
rswitch_feed switch_top switch_drain 1meg noisy=0
vgate switch_gate 0 {vdd}
xswitch switch_drain switch_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

.control
set num_threads=1
set sqrnoise

* Read each tap from 1 kHz to 2 kHz, where the thermal density is flat
* With sqrnoise the integrated totals are in V^2, so a band of 1 kHz gives the density.
noise v(plain_tap) vplain lin 2 1k 2k
let plain_nv = sqrt(onoise_total/1000)*1e9
set plain_nv = "$&plain_nv"
noise v(high_tap) vhigh lin 2 1k 2k
let high_po_nv = sqrt(onoise_total/1000)*1e9
set high_po_nv = "$&high_po_nv"
noise v(xhigh_tap) vxhigh lin 2 1k 2k
let xhigh_po_nv = sqrt(onoise_total/1000)*1e9
set xhigh_po_nv = "$&xhigh_po_nv"

* Take the switch's thermal entry, whose sign is the trap
noise v(switch_drain) vswitch lin 2 1k 2k 1
let switch_thermal_nv2 = onoise_total.m.xswitch.msky130_fd_pr__nfet_g5v0d10v5.id/1000*1e18
let switch_total_nv2 = onoise_total/1000*1e18
set switch_thermal_nv2 = "$&switch_thermal_nv2"
set switch_total_nv2 = "$&switch_total_nv2"
echo "plain_nv = $plain_nv"
echo "high_po_nv = $high_po_nv"
echo "xhigh_po_nv = $xhigh_po_nv"
echo "switch_thermal_nv2 = $switch_thermal_nv2"
echo "switch_total_nv2 = $switch_total_nv2"
.endc
.end
