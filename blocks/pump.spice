* Nine-stage Dickson pump

.subckt pump vdda vdrv clk vpump vss

* Split the clock into two phases
xmpi clkb clk vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; small load on clk
xmni clkb clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* Gate each phase on the other's NOR output
* Non-overlap is taken before the driver chains, so the plate edges almost meet. The wells
* then float only briefly while the two nodes of a diode cross.
xmpa1 astack clk vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; series pair, twice the width
xmpa2 a0 b0 astack vdrv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmna1 a0 clk vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmna2 a0 b0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmpb1 bstack clkb vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; series pair, twice the width
xmpb2 b0 a0 bstack vdrv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmnb1 b0 clkb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmnb2 b0 a0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* Drive the bottom plates
xmpa3 a1 a0 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; taper of four
xmna3 a1 a0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmpa4 pha a1 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1  ; about 0.5 ns edges, slow enough for the wells
xmna4 pha a1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xmpb3 b1 b0 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; taper of four
xmnb3 b1 b0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmpb4 phb b1 vdrv vdrv sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1  ; about 0.5 ns edges, slow enough for the wells
xmnb4 phb b1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* Chain the diodes and their well switches
xmd1 n1 n1 vdda w1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1  ; length sets 12 uA at 8.72 V and 10.5 MHz
xmsa1 w1 n1 vdda w1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; ties the well to the upstream node
xmsb1 w1 vdda n1 w1 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1  ; ties the well to the downstream node
cw_w1 w1 vss 20f  ; wire load estimate, n-well to substrate
xcw1 n1 w1 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6  ; 15 fF, splits the well lag between both edges
xmd2 n2 n2 n1 w2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmsa2 w2 n2 n1 w2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmsb2 w2 n1 n2 w2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
cw_w2 w2 vss 20f
xmd3 n3 n3 n2 w3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmsa3 w3 n3 n2 w3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmsb3 w3 n2 n3 w3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
cw_w3 w3 vss 20f
xmd4 n4 n4 n3 w4 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmsa4 w4 n4 n3 w4 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmsb4 w4 n3 n4 w4 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
cw_w4 w4 vss 20f
xmd5 n5 n5 n4 w5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmsa5 w5 n5 n4 w5 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmsb5 w5 n4 n5 w5 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
cw_w5 w5 vss 20f
xmd6 n6 n6 n5 w6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmsa6 w6 n6 n5 w6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmsb6 w6 n5 n6 w6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
cw_w6 w6 vss 20f
xmd7 n7 n7 n6 w7 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmsa7 w7 n7 n6 w7 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmsb7 w7 n6 n7 w7 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
cw_w7 w7 vss 20f
xmd8 n8 n8 n7 w8 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmsa8 w8 n8 n7 w8 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmsb8 w8 n7 n8 w8 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
cw_w8 w8 vss 20f
xmd9 n9 n9 n8 w9 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmsa9 w9 n9 n8 w9 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmsb9 w9 n8 n9 w9 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
cw_w9 w9 vss 20f
xmd10 vpump vpump n9 w10 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmsa10 w10 vpump n9 w10 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmsb10 w10 n9 vpump w10 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
cw_w10 w10 vss 20f
xcw10 n9 w10 sky130_fd_pr__cap_mim_m3_1 w=3.7 l=3.7  ; 30 fF, lets the well follow n9 up

* Couple each node to its phase, bottom plate (c1) on the clock
xc1 n1 pha sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; 1.0 pF
cw_b1 pha vss 10f  ; wire load estimate, bottom plate
xc2 n2 phb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
cw_b2 phb vss 10f
xc3 n3 pha sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
cw_b3 pha vss 10f
xc4la m4 phb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; 2.0 pF half from two plates, since the generator stops at 30 um
xc4lb m4 phb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc4ua n4 m4 sky130_fd_pr__cap_mim_m3_2 w=22.2 l=22.2
xc4ub n4 m4 sky130_fd_pr__cap_mim_m3_2 w=22.2 l=22.2
cw_b4 phb vss 20f  ; wire load estimate, bottom plate
xc5la m5 pha sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc5lb m5 pha sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc5ua n5 m5 sky130_fd_pr__cap_mim_m3_2 w=22.2 l=22.2
xc5ub n5 m5 sky130_fd_pr__cap_mim_m3_2 w=22.2 l=22.2
cw_b5 pha vss 20f
xc6la m6 phb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc6lb m6 phb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc6ua n6 m6 sky130_fd_pr__cap_mim_m3_2 w=22.2 l=22.2
xc6ub n6 m6 sky130_fd_pr__cap_mim_m3_2 w=22.2 l=22.2
cw_b6 phb vss 20f
xc7la m7 pha sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc7lb m7 pha sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc7ua n7 m7 sky130_fd_pr__cap_mim_m3_2 w=22.2 l=22.2
xc7ub n7 m7 sky130_fd_pr__cap_mim_m3_2 w=22.2 l=22.2
cw_b7 pha vss 20f
xc8la m8 phb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc8lb m8 phb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc8ua n8 m8 sky130_fd_pr__cap_mim_m3_2 w=22.2 l=22.2
xc8ub n8 m8 sky130_fd_pr__cap_mim_m3_2 w=22.2 l=22.2
cw_b8 phb vss 20f
xc9la m9 pha sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc9lb m9 pha sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc9ua n9 m9 sky130_fd_pr__cap_mim_m3_2 w=22.2 l=22.2
xc9ub n9 m9 sky130_fd_pr__cap_mim_m3_2 w=22.2 l=22.2
cw_b9 pha vss 20f

* Bias the middle plates from a string on vpump
* The middle plates have no other DC path, and leakage of the two dielectrics would set
* their split in silicon. Tap k+5 of 23 sits at the mean of node k and its phase, so each
* half holds its capacitive share. The string draws about 0.36 uA from vpump.
xrs1 tap1 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5  ; 1.04 MOhm per segment
xrs2 tap2 tap1 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrs3 tap3 tap2 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrs4 tap4 tap3 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrs5 tap5 tap4 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrs6 tap6 tap5 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrs7 tap7 tap6 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrs8 tap8 tap7 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrs9 tap9 tap8 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrs10 tap10 tap9 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrs11 tap11 tap10 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrs12 tap12 tap11 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrs13 tap13 tap12 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrs14 tap14 tap13 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrs15 tap15 tap14 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrs16 tap16 tap15 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrs17 tap17 tap16 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrs18 tap18 tap17 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrs19 tap19 tap18 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrs20 tap20 tap19 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrs21 tap21 tap20 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrs22 tap22 tap21 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrs23 vpump tap22 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5

* Tie each middle plate to its tap
xrt4a m4 tie4 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5  ; 2.1 MOhm, no DC current, 8 us against the plates
xrt4b tie4 tap9 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrt5a m5 tie5 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrt5b tie5 tap10 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrt6a m6 tie6 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrt6b tie6 tap11 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrt7a m7 tie7 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrt7b tie7 tap12 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrt8a m8 tie8 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrt8b tie8 tap13 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrt9a m9 tie9 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5
xrt9b tie9 tap14 vss sky130_fd_pr__res_xhigh_po_0p35 l=141.5

* Load the nodes with their routing
cw_n1 n1 vss 5f  ; wire load estimate
cw_n2 n2 vss 5f
cw_n3 n3 vss 5f
cw_n4 n4 vss 5f
cw_n5 n5 vss 5f
cw_n6 n6 vss 5f
cw_n7 n7 vss 5f
cw_n8 n8 vss 5f
cw_n9 n9 vss 5f

.ends pump
