* Output RC filter

.subckt filter vpump vout vss

* Reservoir at vpump
xcol reservoir_mid vss sky130_fd_pr__cap_mim_m3_1 w=173 l=173  ; 60 pF, half of the 30 pF pair
xcou vpump reservoir_mid sky130_fd_pr__cap_mim_m3_2 w=173 l=173

* Series resistor
xrf vpump vout vss sky130_fd_pr__res_high_po w=1 l=183.5  ; 60 kOhm

* Output capacitor
xcfl output_mid vss sky130_fd_pr__cap_mim_m3_1 w=199.85 l=199.85  ; 80 pF, half of the 40 pF pair
xcfu vout output_mid sky130_fd_pr__cap_mim_m3_2 w=199.85 l=199.85

* Bias the middle plates from a string of their own
* The middle plate of a series pair has no DC path, so leakage would set its voltage and
* could put more than 5.0 V on one half. Each plate is tied through 2 MOhm to a tap near
* its capacitive share. The string is kept off the feedback divider, because the plates'
* slow relaxation current would shift the regulated output during calibration.
* Each stretch between taps is one serpentine, so one device: 16 MOhm and 0.5 uA from VOUT.
xrbu vout bias11 vss sky130_fd_pr__res_xhigh_po w=0.69 l=2277  ; 7.2 MOhm
xrbm bias11 bias10 vss sky130_fd_pr__res_xhigh_po w=0.69 l=253  ; 800 kOhm
xrbl bias10 vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=2530  ; 8.0 MOhm

* Tie the reservoir plate near vpump/2 and the output plate at VOUT/2
xrmo reservoir_mid bias11 vss sky130_fd_pr__res_xhigh_po w=0.69 l=634.4  ; 2 MOhm
xrmf output_mid bias10 vss sky130_fd_pr__res_xhigh_po w=0.69 l=634.4

.ends filter
