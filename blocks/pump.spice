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
xcw1 n1 w1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0  ; 9.5 fF, the smallest plate, balanced by 6 fF of extra drawn well
xmd2 n2 n2 n1 w2 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmsa2 w2 n2 n1 w2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmsb2 w2 n1 n2 w2 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmd3 n3 n3 n2 w3 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmsa3 w3 n3 n2 w3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmsb3 w3 n2 n3 w3 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmd4 n4 n4 n3 w4 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmsa4 w4 n4 n3 w4 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmsb4 w4 n3 n4 w4 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmd5 n5 n5 n4 w5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmsa5 w5 n5 n4 w5 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmsb5 w5 n4 n5 w5 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmd6 n6 n6 n5 w6 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmsa6 w6 n6 n5 w6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmsb6 w6 n5 n6 w6 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmd7 n7 n7 n6 w7 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmsa7 w7 n7 n6 w7 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmsb7 w7 n6 n7 w7 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmd8 n8 n8 n7 w8 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmsa8 w8 n8 n7 w8 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmsb8 w8 n7 n8 w8 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmd9 n9 n9 n8 w9 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmsa9 w9 n9 n8 w9 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmsb9 w9 n8 n9 w9 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmd10 vpump vpump n9 w10 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.7 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmsa10 w10 vpump n9 w10 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmsb10 w10 n9 vpump w10 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xcw10 n9 w10 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2  ; 11 fF, lets the well follow n9 up without overshoot on the fall

* Couple each node to its phase, bottom plate (c1) on the clock
xc1 n1 pha sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; 1.0 pF
xc2 n2 phb sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc3 n3 pha sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc4la m4 phb sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  ; 2.0 pF half from two plates, since the generator stops at 30 um
xc4lb m4 phb sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xc4ua n4 m4 sky130_fd_pr__cap_mim_m3_2 w=22.0 l=22.0
xc4ub n4 m4 sky130_fd_pr__cap_mim_m3_2 w=22.0 l=22.0
xc5la m5 pha sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xc5lb m5 pha sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xc5ua n5 m5 sky130_fd_pr__cap_mim_m3_2 w=22.0 l=22.0
xc5ub n5 m5 sky130_fd_pr__cap_mim_m3_2 w=22.0 l=22.0
xc6la m6 phb sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xc6lb m6 phb sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xc6ua n6 m6 sky130_fd_pr__cap_mim_m3_2 w=22.0 l=22.0
xc6ub n6 m6 sky130_fd_pr__cap_mim_m3_2 w=22.0 l=22.0
xc7la m7 pha sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xc7lb m7 pha sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xc7ua n7 m7 sky130_fd_pr__cap_mim_m3_2 w=22.0 l=22.0
xc7ub n7 m7 sky130_fd_pr__cap_mim_m3_2 w=22.0 l=22.0
xc8la m8 phb sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xc8lb m8 phb sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xc8ua n8 m8 sky130_fd_pr__cap_mim_m3_2 w=22.0 l=22.0
xc8ub n8 m8 sky130_fd_pr__cap_mim_m3_2 w=22.0 l=22.0
xc9la m9 pha sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xc9lb m9 pha sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xc9ua n9 m9 sky130_fd_pr__cap_mim_m3_2 w=22.0 l=22.0
xc9ub n9 m9 sky130_fd_pr__cap_mim_m3_2 w=22.0 l=22.0

* Tie each middle plate to a pump node of its own phase
* The middle plates have no other DC path, and leakage of the two dielectrics would set
* their split in silicon. Each plate is tied to a lower node that swings with the same
* clock phase, near the plate's capacitive share, so the tie carries no DC current and
* only the small swing difference between the plate and that node. Plate 9 sits between
* n3 and n5 through two equal ties (0.8 uA from n5 to n3), since no single node of its
* phase lies near its share.
* The ties are res_high_po, whose model keeps its resistance above 99 % of the zero-bias
* value at any voltage. The res_xhigh_po model falls to zero resistance near 1 kV, and a
* string of it on these plates held a false solution in the loop testbenches.
* Each tie is five 158 kOhm bars in series, 790 kOhm and about 6 us against the plates.
xrt4a m4 t4_1 vss sky130_fd_pr__res_high_po_0p35 l=141.5  ; 158 kOhm bar
xrt4b t4_1 t4_2 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt4c t4_2 t4_3 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt4d t4_3 t4_4 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt4e t4_4 n2 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt5a m5 t5_1 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt5b t5_1 t5_2 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt5c t5_2 t5_3 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt5d t5_3 t5_4 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt5e t5_4 n3 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt6a m6 t6_1 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt6b t6_1 t6_2 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt6c t6_2 t6_3 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt6d t6_3 t6_4 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt6e t6_4 n2 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt7a m7 t7_1 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt7b t7_1 t7_2 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt7c t7_2 t7_3 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt7d t7_3 t7_4 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt7e t7_4 n3 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt8a m8 t8_1 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt8b t8_1 t8_2 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt8c t8_2 t8_3 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt8d t8_3 t8_4 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt8e t8_4 n4 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt9a m9 t9_1 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt9b t9_1 t9_2 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt9c t9_2 t9_3 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt9d t9_3 t9_4 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xrt9e t9_4 n3 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xru9a m9 u9_1 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xru9b u9_1 u9_2 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xru9c u9_2 u9_3 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xru9d u9_3 u9_4 vss sky130_fd_pr__res_high_po_0p35 l=141.5
xru9e u9_4 n5 vss sky130_fd_pr__res_high_po_0p35 l=141.5

.ends pump
