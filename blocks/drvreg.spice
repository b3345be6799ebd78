* Driver rail regulator

.subckt drvreg vdda vref ib_drv vdrv vss
xcore vdda vref ib_drv vdrv vdrv vss drvreg_core
.ends drvreg

* Regulator with the divider top on its own pin, so a testbench can open the loop there
.subckt drvreg_core vdda vref ib_drv vdrv vsense vss

* Bias from ib_drv
xmpbias ib_drv ib_drv vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; 1.0 uA from the bias block
xmpmirror nbias ib_drv vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmnbias nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmntail tail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; 2 uA tail

* Error amplifier
* The feedback goes to the diode side of the mirror, so a high vdrv raises the pass gate.
xmnfb mirror fb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; weak inversion, gm about 25 uS
xmnref gate vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmpload mirror mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmpout gate mirror vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* Pass device and Miller compensation with a nulling resistor
* The output pole gm_pass / 100 pF falls with the load current. The divider's 5 uA keeps the pass
* device conducting with the pump's clock held, and the zero 1 / (Rz Cc) near 270 kHz lifts the
* phase where the light-load loop crosses unity, so the margin holds from no load to 250 uA.
xmppass vdrv gate vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 nf=1  ; 50 mV drop at 250 uA and 3.0 V, ss
xcc gate cz sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5  ; 3 pF, GBW gm_amp / Cc about 1.3 MHz
xrz1 cz rz1 vss sky130_fd_pr__res_high_po w=0.5 l=147.5  ; Rz, 2 x 100 kOhm, above 1 / gm_pass at every load
xrz2 rz1 vdrv vss sky130_fd_pr__res_high_po w=0.5 l=147.5

* Feedback divider, 19 units over 12, 622 kOhm in all
* Its 5 uA is the regulator's minimum load: with 1 uA the margin fell to 32 deg at no load.
xrtop1 vsense top1 vss sky130_fd_pr__res_high_po w=0.5 l=29  ; 20 kOhm unit
xrtop2 top1 top2 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrtop3 top2 top3 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrtop4 top3 top4 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrtop5 top4 top5 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrtop6 top5 top6 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrtop7 top6 top7 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrtop8 top7 top8 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrtop9 top8 top9 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrtop10 top9 top10 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrtop11 top10 top11 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrtop12 top11 top12 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrtop13 top12 top13 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrtop14 top13 top14 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrtop15 top14 top15 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrtop16 top15 top16 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrtop17 top16 top17 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrtop18 top17 top18 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrtop19 top18 fb vss sky130_fd_pr__res_high_po w=0.5 l=29
xrbottom1 fb bottom1 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrbottom2 bottom1 bottom2 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrbottom3 bottom2 bottom3 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrbottom4 bottom3 bottom4 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrbottom5 bottom4 bottom5 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrbottom6 bottom5 bottom6 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrbottom7 bottom6 bottom7 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrbottom8 bottom7 bottom8 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrbottom9 bottom8 bottom9 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrbottom10 bottom9 bottom10 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrbottom11 bottom10 bottom11 vss sky130_fd_pr__res_high_po w=0.5 l=29
xrbottom12 bottom11 vss vss sky130_fd_pr__res_high_po w=0.5 l=29

* Speed-up capacitors in the divider ratio
* Capacitors in the same 19 to 12 ratio keep the tap flat against the divider's own substrate
* capacitance up to the loop's crossover and beyond (at 250 uA and 3.6 V, ss, 71 deg with them
* and 58 deg without).
xcftop vsense fb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; 1.0 pF
xcfbottom fb vss sky130_fd_pr__cap_mim_m3_1 w=27.9 l=27.9  ; 1.58 pF, 19/12 of the top

* Decoupling, both MIM layers in parallel
xcdl vdrv vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158  ; 50 pF
xcdu vdrv vss sky130_fd_pr__cap_mim_m3_2 w=158 l=158  ; 50 pF over the first

.ends drvreg_core
