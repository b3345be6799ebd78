* Current-controlled ring oscillator

.subckt vco vdda ictl run clk vss

* Input diode, two tail units
xmni1 ictl ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; long L for mirror accuracy
xmni2 ictl ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
* Draw a fixed leak from the input, so the frequency falls faster than the current near 2 uA
xrleak ictl vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=300 ; 2.2 MOhm, about 0.4 uA

* Replica load sets the triode gate bias
xmnr vbp ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; tail current
xmpr1 vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; same as one load device
xmpr2 vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1

* Delay stage 1, inputs crossed
xmt1 t1 ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; tail, half the input current
xmn1a s1n s4n t1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 ; switches the tail fully
xmn1b s1p s4p t1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmp1a s1n s1n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; diode half, its gate sets the frequency
xmp1c s1n vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1 ; triode half
xmp1b s1p s1p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xmp1d s1p vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1

* Defined start
* run comes from the bias block and stays low until VDDA and the reference current are up. While it
* is low, stage 1's tail goes to s1n whatever its inputs, and s1p is pulled to VDDA, so the ring is
* open and every stage sits switched one way: one DC solution, away from the balanced point where
* both sides of every stage are equal. The held state is the opposite of what stage 4 asks of
* stage 1, so on release stage 1 switches at full swing and the ring starts, whatever the integrator.
xmhi_p hold run vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; hold is the inverse of run
xmhi_n hold run vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; small: drives one gate, no speed needed
xmhsn s1n hold t1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; twice an input device, gate above either input: takes the tail
xmhpp s1p run vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 ; holds s1p at VDDA against the rest of the tail
* Dummies, always off, so that s1n and s1p carry the same load when the ring runs
xmhsp s1p vss t1 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xmhpn s1n vdda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* Delay stage 2
xmt2 t2 ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmn2a s2n s1p t2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmn2b s2p s1n t2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmp2a s2n s2n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xmp2c s2n vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xmp2b s2p s2p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xmp2d s2p vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1

* Delay stage 3
xmt3 t3 ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmn3a s3n s2p t3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmn3b s3p s2n t3 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmp3a s3n s3n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xmp3c s3n vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xmp3b s3p s3p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xmp3d s3p vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1

* Delay stage 4
xmt4 t4 ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmn4a s4n s3p t4 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmn4b s4p s3n t4 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xmp4a s4n s4n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xmp4c s4n vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xmp4b s4p s4p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
xmp4d s4p vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.9 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1

* Push-pull restorer
xmra ra s4p vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 ; short, conducts near the crossing
xmrb rb s4n vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xmrc ra ra vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmrd rb ra vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* Bleed the mirror node, so the pull-down turns off within a period at low current
xmrl ra ictl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 ; about 1/20 of a tail

* Full-swing buffer
xmb1n c1 rb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xmb1p c1 rb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xmb2n clk c1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 ; 1 ns edges into the pump input
xmb2p clk c1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1

.ends vco
