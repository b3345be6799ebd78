* ORIVA calibration front end, for the benches of its interface and comparator stress
* (cmpstress, ifstress). Included after blocks/bias, comp, tdac, gmctrl and divider.

* The calibration front end of the top level, wired as in blocks/oriva.spice: bias, comparator,
* trim DAC, the gmctrl input on vfb, the divider and every interface buffer with its wire load.
* The pump, filter and VCO are left out, so VOUT is a source and ictl is loaded by the VCO input.
.subckt oriva_front vdda vdd18 vss vref vout ictl ib_drv cal_strobe cal_done cal_trim4 cal_trim3 cal_trim2 cal_trim1 cal_trim0 cal_cmp cal_ready
xdivider vout vfb vss divider
xgmctrl vdda vref vfb ib_ctl ictl vss gmctrl
xtdac vdda vdd18 ib_dac trim4 trim3 trim2 trim1 trim0 done ictl vss tdac
xbias vdda vdd18 vref ib_ctl ib_drv ib_dac ib_comp ready run vss bias
xcomp vdd18 vfb vref strobe ib_comp done cmp vss comp
xbuf_strobe strobe_slow vss vss vdd18 vdd18 strobe sky130_fd_sc_hd__buf_2
xbuf_done done_slow vss vss vdd18 vdd18 done sky130_fd_sc_hd__buf_2
xbuf_trim4 trim4_slow vss vss vdd18 vdd18 trim4 sky130_fd_sc_hd__buf_2
xbuf_trim3 trim3_slow vss vss vdd18 vdd18 trim3 sky130_fd_sc_hd__buf_2
xbuf_trim2 trim2_slow vss vss vdd18 vdd18 trim2 sky130_fd_sc_hd__buf_2
xbuf_trim1 trim1_slow vss vss vdd18 vdd18 trim1 sky130_fd_sc_hd__buf_2
xbuf_trim0 trim0_slow vss vss vdd18 vdd18 trim0 sky130_fd_sc_hd__buf_2
xrstrobe cal_strobe strobe_slow vss sky130_fd_pr__res_high_po w=1 l=122
xcstrobe strobe_slow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrdone cal_done done_slow vss sky130_fd_pr__res_high_po w=1 l=122
xcdone done_slow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrtrim4 cal_trim4 trim4_slow vss sky130_fd_pr__res_high_po w=1 l=122
xctrim4 trim4_slow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrtrim3 cal_trim3 trim3_slow vss sky130_fd_pr__res_high_po w=1 l=122
xctrim3 trim3_slow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrtrim2 cal_trim2 trim2_slow vss sky130_fd_pr__res_high_po w=1 l=122
xctrim2 trim2_slow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrtrim1 cal_trim1 trim1_slow vss sky130_fd_pr__res_high_po w=1 l=122
xctrim1 trim1_slow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrtrim0 cal_trim0 trim0_slow vss sky130_fd_pr__res_high_po w=1 l=122
xctrim0 trim0_slow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrcmp cmp cmp_slow vss sky130_fd_pr__res_high_po w=1 l=122
xccmp cmp_slow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xbuf_cmp cmp_slow vss vss vdd18 vdd18 cal_cmp sky130_fd_sc_hd__buf_2
xbuf_ready ready vss vss vdd18 vdd18 cal_ready sky130_fd_sc_hd__buf_2
* wire loads, the same estimates as in the top level
cw_ictl ictl vss 30f
cw_vout vout vss 60f
cw_vfb vfb vss 30f
cw_cmp cmp vss 20f
cw_ready ready vss 20f
cw_strobe strobe vss 20f
cw_done done vss 20f
cw_trim4 trim4 vss 20f
cw_trim3 trim3 vss 20f
cw_trim2 trim2 vss 20f
cw_trim1 trim1 vss 20f
cw_trim0 trim0 vss 20f
.ends oriva_front
