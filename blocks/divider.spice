* Output divider

.subckt divider vout vfb vss

* Upper leg, 34 units of about 100 kOhm
xru1 vout u1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru2 u1 u2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru3 u2 u3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru4 u3 u4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru5 u4 u5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru6 u5 u6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru7 u6 u7 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru8 u7 u8 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru9 u8 u9 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru10 u9 u10 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru11 u10 u11 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru12 u11 u12 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru13 u12 u13 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru14 u13 u14 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru15 u14 u15 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru16 u15 u16 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru17 u16 u17 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru18 u17 u18 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru19 u18 u19 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru20 u19 u20 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru21 u20 u21 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru22 u21 u22 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru23 u22 u23 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru24 u23 u24 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru25 u24 u25 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru26 u25 u26 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru27 u26 u27 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru28 u27 u28 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru29 u28 u29 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru30 u29 u30 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru31 u30 u31 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru32 u31 u32 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru33 u32 u33 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xru34 u33 u34 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
* Trim the substrate voltage coefficient of the upper units, which read about 0.4 % low near 8 V
xrt u34 vfb vss sky130_fd_pr__res_xhigh_po w=1.41 l=4.75 ; 7.1 kOhm, ratio 0.1500 at 8 V

* Lower leg, 6 units
xrd1 vfb d1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xrd2 d1 d2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xrd3 d2 d3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xrd4 d3 d4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xrd5 d4 d5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7
xrd6 d5 vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=67.7

* Feed-forward capacitor, stacked MIM pair of 0.4 pF each
xcf1 vout cmid sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; bottom plate (m3) meant for vout, the stiff node
xcf2 cmid vfb sky130_fd_pr__cap_mim_m3_2 w=14 l=14 ; 3.4 V across each half at 8 V
cw_cf vout vss 10f ; wire load estimate, bottom plate

* Tie the middle plate to u17
* u17 sits at the capacitive split of the pair and follows it as VOUT moves, so the tie carries
* no current in steady state or on slow changes. Its 2 MOhm keeps leakage from setting the split.
xrm cmid u17 vss sky130_fd_pr__res_xhigh_po w=0.69 l=634.4 ; 2 MOhm

* Distributed tap wiring
cw_u4 u4 vss 40f ; wire load estimate
cw_u8 u8 vss 40f ; wire load estimate
cw_u12 u12 vss 40f ; wire load estimate
cw_u16 u16 vss 40f ; wire load estimate
cw_u20 u20 vss 40f ; wire load estimate
cw_u24 u24 vss 40f ; wire load estimate
cw_u28 u28 vss 40f ; wire load estimate
cw_u32 u32 vss 40f ; wire load estimate
cw_vfb vfb vss 40f ; wire load estimate
cw_d3 d3 vss 40f ; wire load estimate

.ends divider
