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
xrb1 vout bias19 vss sky130_fd_pr__res_xhigh_po w=0.69 l=253  ; 800 kOhm, 20 in all, 0.5 uA from VOUT
xrb2 bias19 bias18 vss sky130_fd_pr__res_xhigh_po w=0.69 l=253
xrb3 bias18 bias17 vss sky130_fd_pr__res_xhigh_po w=0.69 l=253
xrb4 bias17 bias16 vss sky130_fd_pr__res_xhigh_po w=0.69 l=253
xrb5 bias16 bias15 vss sky130_fd_pr__res_xhigh_po w=0.69 l=253
xrb6 bias15 bias14 vss sky130_fd_pr__res_xhigh_po w=0.69 l=253
xrb7 bias14 bias13 vss sky130_fd_pr__res_xhigh_po w=0.69 l=253
xrb8 bias13 bias12 vss sky130_fd_pr__res_xhigh_po w=0.69 l=253
xrb9 bias12 bias11 vss sky130_fd_pr__res_xhigh_po w=0.69 l=253
xrb10 bias11 bias10 vss sky130_fd_pr__res_xhigh_po w=0.69 l=253
xrb11 bias10 bias9 vss sky130_fd_pr__res_xhigh_po w=0.69 l=253
xrb12 bias9 bias8 vss sky130_fd_pr__res_xhigh_po w=0.69 l=253
xrb13 bias8 bias7 vss sky130_fd_pr__res_xhigh_po w=0.69 l=253
xrb14 bias7 bias6 vss sky130_fd_pr__res_xhigh_po w=0.69 l=253
xrb15 bias6 bias5 vss sky130_fd_pr__res_xhigh_po w=0.69 l=253
xrb16 bias5 bias4 vss sky130_fd_pr__res_xhigh_po w=0.69 l=253
xrb17 bias4 bias3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=253
xrb18 bias3 bias2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=253
xrb19 bias2 bias1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=253
xrb20 bias1 vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=253

* Tie the reservoir plate near vpump/2 and the output plate at VOUT/2
xrmo1 reservoir_mid reservoir_tie1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=158.6  ; 500 kOhm per segment
xrmo2 reservoir_tie1 reservoir_tie2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=158.6
xrmo3 reservoir_tie2 reservoir_tie3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=158.6
xrmo4 reservoir_tie3 bias11 vss sky130_fd_pr__res_xhigh_po w=0.69 l=158.6
xrmf1 output_mid output_tie1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=158.6
xrmf2 output_tie1 output_tie2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=158.6
xrmf3 output_tie2 output_tie3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=158.6
xrmf4 output_tie3 bias10 vss sky130_fd_pr__res_xhigh_po w=0.69 l=158.6

.ends filter
