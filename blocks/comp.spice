* Clocked comparator

.subckt comp vdd18 vinp vinn strobe ib_comp done out vss

* preamplifier bias
xpbias ib_comp ib_comp bsource vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 0.48 uA from ib_comp
xpcopy nbias ib_comp bsource vdd18 sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* Power down after calibration
* DONE opens the header of the bias mirror, so the bias block's sink pulls ib_comp to
* ground and stops, and grounds the tail mirror. The preamplifier loads then pull every
* stage output to VDD18, and the latch stays in reset with the strobe held low, so the
* block draws only leakage. The header sits above both mirror devices, so ib_comp stays
* clamped by the diode while the bias block starts.
xphead bsource done vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ 1 uA through it, under 1 mV drop
xnoff nbias done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ minimum size, it only holds nbias at ground
xntail1a tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 0.96 uA first tail
xntail1b tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xntail2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 0.48 uA second tail

* first preamplifier stage, gain about 6.5
xn1inp stage1n vinp tail1 vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6 nf=1 $ sets most of the offset
xn1inn stage1p vinn tail1 vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.6 ps=48.6 nf=1
xr1loadn1 vdd18 r1n vss sky130_fd_pr__res_high_po w=1.41 l=1218 $ 2 x 281 kOhm, 0.27 V drop
xr1loadn2 r1n stage1n vss sky130_fd_pr__res_high_po w=1.41 l=1218
xr1loadp1 vdd18 r1p vss sky130_fd_pr__res_high_po w=1.41 l=1218
xr1loadp2 r1p stage1p vss sky130_fd_pr__res_high_po w=1.41 l=1218

* second preamplifier stage, gain about 6.5
xn2inp outn stage1p tail2 vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.6 ps=24.6 nf=1 $ offset divided by the first gain
xn2inn outp stage1n tail2 vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.6 ps=24.6 nf=1
xr2loadn1 vdd18 r2n1 vss sky130_fd_pr__res_high_po w=1.41 l=1218 $ 4 x 281 kOhm at half the current
xr2loadn2 r2n1 r2n2 vss sky130_fd_pr__res_high_po w=1.41 l=1218
xr2loadn3 r2n2 r2n3 vss sky130_fd_pr__res_high_po w=1.41 l=1218
xr2loadn4 r2n3 outn vss sky130_fd_pr__res_high_po w=1.41 l=1218
xr2loadp1 vdd18 r2p1 vss sky130_fd_pr__res_high_po w=1.41 l=1218
xr2loadp2 r2p1 r2p2 vss sky130_fd_pr__res_high_po w=1.41 l=1218
xr2loadp3 r2p2 r2p3 vss sky130_fd_pr__res_high_po w=1.41 l=1218
xr2loadp4 r2p3 outp vss sky130_fd_pr__res_high_po w=1.41 l=1218

* strobe buffer, slows the edge that the latch sees
xpclk1 clkb strobe vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xnclk1 clkb strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xpclk2 clk clkb vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
xnclk2 clk clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* Release the reset a little after the tail turns on. The reset devices then absorb
* the channel charge that would otherwise lift lo_p and lo_n above VDD18.
xpclk3 clkdb clk vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xnclk3 clkdb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xpclk4 clkd clkdb vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xnclk4 clkd clkdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* Load each strobe node with 18 fF. Without it the gate-drain coupling of the
* fast edges lifted the nodes to 1.97 V at ff_hot, above the 1.95 V rating.
xcclkb clkb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcclk clk vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcclkdb clkdb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcclkd clkd vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* StrongARM latch, lx and ly reset through the regeneration pair
xnlatch_tail ls clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ small, less undershoot on ls at turn-off
xnlatch_p lx outp ls vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ small, so its channel charge cannot lift lx past the rail
xnlatch_n ly outn ls vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xnregen_p lo_p lo_n lx vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xnregen_n lo_n lo_p ly vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xpregen_p lo_p lo_n vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xpregen_n lo_n lo_p vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xpreset_p lo_p clkd vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xpreset_n lo_n clkd vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* Load lo_p and lo_n so that the rising node during reset cannot couple the
* held node far above VDD18.
xclo_p lo_p vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ about 32 fF
xclo_n lo_n vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
cw_lo_p lo_p vss 2f $ wire load estimate, MIM bottom plate
cw_lo_n lo_n vss 2f $ wire load estimate, MIM bottom plate

* latch output inverters, equal loads whatever the stored state
xpset set lo_p vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xnset set lo_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xpreset reset lo_n vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xnreset reset lo_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* Hold the decision in a ratioed latch with no stacked devices. The internal
* node of a NOR stack floats and was coupled to 2.1 V by its gate.
xpsr_q q qb vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ weak, overdriven by xnsr_set and xnsr_reset
xnsr_q q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xpsr_qb qb q vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xnsr_qb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xnsr_set qb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xnsr_reset q reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1

* Load q and qb with 18 fF. The falling node otherwise drove the other one to
* -0.16 V through the gate of its long PMOS.
xcq q vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcqb qb vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* output buffer, the inverse of qb
xpbuf out qb vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 nf=1
xnbuf out qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1

.ends comp
