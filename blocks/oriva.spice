* ORIVA top level

.subckt oriva vdda vdd18 vss vref vout cal_strobe cal_done cal_trim4 cal_trim3 cal_trim2 cal_trim1 cal_trim0 cal_cmp cal_ready

* Power path
xdrvreg vdda vref ib_drv vdrv vss drvreg
xpump vdda vdrv clk vpump vss pump
xfilter vpump vout vss filter
xdivider vout vfb vss divider

* Regulation loop
xgmctrl vdda vref vfb ib_ctl ictl vss gmctrl
xvco vdda ictl run clk vss vco
xtdac vdda vdd18 ib_dac trim4 trim3 trim2 trim1 trim0 done ictl vss tdac

* Bias and calibration front end
xbias vdda vdd18 vref ib_ctl ib_drv ib_dac ib_comp ready run vss bias
xcomp vdd18 vfb vref strobe ib_comp done cmp vss comp

* Logic interface buffers
xbuf_strobe strobe_slow vss vss vdd18 vdd18 strobe sky130_fd_sc_hd__buf_2
xbuf_done done_slow vss vss vdd18 vdd18 done sky130_fd_sc_hd__buf_2
xbuf_trim4 trim4_slow vss vss vdd18 vdd18 trim4 sky130_fd_sc_hd__buf_2
xbuf_trim3 trim3_slow vss vss vdd18 vdd18 trim3 sky130_fd_sc_hd__buf_2
xbuf_trim2 trim2_slow vss vss vdd18 vdd18 trim2 sky130_fd_sc_hd__buf_2
xbuf_trim1 trim1_slow vss vss vdd18 vdd18 trim1 sky130_fd_sc_hd__buf_2
xbuf_trim0 trim0_slow vss vss vdd18 vdd18 trim0 sky130_fd_sc_hd__buf_2
xbuf_cmp cmp_slow vss vss vdd18 vdd18 cal_cmp sky130_fd_sc_hd__buf_2
xbuf_ready ready vss vss vdd18 vdd18 cal_ready sky130_fd_sc_hd__buf_2

* Comparator output edge slowed into its interface buffer
* The latch's output edge at ff_hot is fast enough that the gate-drain charge of the buffer's
* first stage lifted its internal node 24 to 39 mV above VDD18 (comparator note). About 1.4 ns of RC
* lets the first stage follow its input; the search reads cal_cmp about 1 us after the strobe.
xrcmp cmp cmp_slow vss sky130_fd_pr__res_high_po w=1 l=122  ; 40 kOhm
xccmp cmp_slow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4  ; 32 fF, with the buffer's input about 1.4 ns

* Logic edges slowed into their interface buffers
* Behind a kit cell on VDD18 the logic's edge at ff_hot is fast enough that the gate-drain charge of
* a buffer's first stage would lift its internal node above the 1.95 V rating (comparator note). The
* same 40 kOhm and 32 fF as before xbuf_cmp give about 1.4 ns whatever the driver; the search moves
* these nets at most once in its 1 us cycle.
xrstrobe cal_strobe strobe_slow vss sky130_fd_pr__res_high_po w=1 l=122  ; 40 kOhm
xcstrobe strobe_slow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4  ; 32 fF
xrdone cal_done done_slow vss sky130_fd_pr__res_high_po w=1 l=122  ; 40 kOhm
xcdone done_slow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4  ; 32 fF
xrtrim4 cal_trim4 trim4_slow vss sky130_fd_pr__res_high_po w=1 l=122  ; 40 kOhm
xctrim4 trim4_slow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4  ; 32 fF
xrtrim3 cal_trim3 trim3_slow vss sky130_fd_pr__res_high_po w=1 l=122  ; 40 kOhm
xctrim3 trim3_slow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4  ; 32 fF
xrtrim2 cal_trim2 trim2_slow vss sky130_fd_pr__res_high_po w=1 l=122  ; 40 kOhm
xctrim2 trim2_slow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4  ; 32 fF
xrtrim1 cal_trim1 trim1_slow vss sky130_fd_pr__res_high_po w=1 l=122  ; 40 kOhm
xctrim1 trim1_slow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4  ; 32 fF
xrtrim0 cal_trim0 trim0_slow vss sky130_fd_pr__res_high_po w=1 l=122  ; 40 kOhm
xctrim0 trim0_slow vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4  ; 32 fF

* Wire loads between blocks
* wire load estimate, VCO to pump clock input
cw_clk clk vss 40f
* wire load estimate, control node across gmctrl, tdac and vco
cw_ictl ictl vss 30f
* wire load estimate, driver rail
cw_vdrv vdrv vss 100f
* wire load estimate, pump output to filter
cw_vpump vpump vss 60f
* wire load estimate, output to divider top
cw_vout vout vss 60f
* wire load estimate, feedback tap to gmctrl and comp
cw_vfb vfb vss 30f
* wire load estimate, run flag from the bias block to the VCO
cw_run run vss 20f
* wire load estimate, comparator and ready flag to their interface buffers
cw_cmp cmp vss 20f
cw_ready ready vss 20f
* wire load estimate, logic nets into the analog blocks
cw_strobe strobe vss 20f
cw_done done vss 20f
cw_trim4 trim4 vss 20f
cw_trim3 trim3 vss 20f
cw_trim2 trim2 vss 20f
cw_trim1 trim1 vss 20f
cw_trim0 trim0 vss 20f

.ends oriva
