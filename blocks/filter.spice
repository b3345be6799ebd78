* Output RC filter

.subckt filter vpump vout vmid vss

* Reservoir at vpump
xcol reservoir_mid vss sky130_fd_pr__cap_mim_m3_1 w=173 l=173  ; 60 pF, half of the 30 pF pair
xcou vpump reservoir_mid sky130_fd_pr__cap_mim_m3_2 w=173 l=173

* Series resistor
xrf vpump vout vss sky130_fd_pr__res_high_po w=1 l=183.5  ; 60 kOhm

* Output capacitor
xcfl output_mid vss sky130_fd_pr__cap_mim_m3_1 w=199.85 l=199.85  ; 80 pF, half of the 40 pF pair
xcfu vout output_mid sky130_fd_pr__cap_mim_m3_2 w=199.85 l=199.85

* Tie the middle plates to vmid
* The middle plate of a series pair has no DC path of its own, so leakage would set its
* voltage and could put more than 5.0 V on one half. 2 MOhm to the divider tap holds it near
* VOUT/2 and carries no DC current.
xrmo1 reservoir_mid reservoir_tie1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=158.6  ; 500 kOhm per segment
xrmo2 reservoir_tie1 reservoir_tie2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=158.6
xrmo3 reservoir_tie2 reservoir_tie3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=158.6
xrmo4 reservoir_tie3 vmid vss sky130_fd_pr__res_xhigh_po w=0.69 l=158.6
xrmf1 output_mid output_tie1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=158.6
xrmf2 output_tie1 output_tie2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=158.6
xrmf3 output_tie2 output_tie3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=158.6
xrmf4 output_tie3 vmid vss sky130_fd_pr__res_xhigh_po w=0.69 l=158.6

.ends filter
