* Bias and reference currents

.subckt bias vdda vdd18 vref ib_ctl ib_drv ib_dac ib_comp ready run vss
xcore vdda vdd18 vref ib_ctl ib_drv ib_dac ib_comp ready run vr vr vb vb ngc ngc vss bias_core
.ends bias

* The wrapper above closes the reference loop and the CTAT loop. The vr and fbin ports let a
* testbench open the reference loop at its amplifier gate, vb and fbc the CTAT loop at its
* amplifier gate, and ngc and ngg the CTAT loop between its amplifier and the gates it drives.
.subckt bias_core vdda vdd18 vref ib_ctl ib_drv ib_dac ib_comp ready run vr fbin vb fbc ngc ngg vss

* constant-gm cell
xpa vbp vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 0.5 uA, long for mirror accuracy
xpb vbn vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xm1 vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xm2a vbp vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ K = 4, weak inversion
xm2b vbp vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xm2c vbp vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xm2d vbp vbn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xrs1 rs rs1 vss sky130_fd_pr__res_high_po w=1.41 l=135 $ 94 kOhm sets 0.5 uA
xrs2 rs1 rs2 vss sky130_fd_pr__res_high_po w=1.41 l=135
xrs3 rs2 vss vss sky130_fd_pr__res_high_po w=1.41 l=135

* start-up
xpstart1 pstart1 vss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ weak always-on pull-up, 3 x 20 um
xpstart2 pstart2 vss pstart1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xpstart3 sx vss pstart2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xnsense sx vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ outruns the pull-up once biased
xnstart vbp sx vbn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* reference loop amplifier
xntail tail vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xnin1 ng vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ NMOS pair, vref at 1.2 V
xnin2 nd fbin tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xpload1 nd nd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xpload2 ng nd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xcc ng ccz sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF Miller, splits ng from vr
cw_cc ccz vss 20f $ wire load estimate, MIM bottom plate
xrz1 ccz rz1 vss sky130_fd_pr__res_high_po w=1.41 l=135 $ nulling resistor, moves the zero to the left half-plane
xrz2 rz1 rz2 vss sky130_fd_pr__res_high_po w=1.41 l=135
xrz3 rz2 rz3 vss sky130_fd_pr__res_high_po w=1.41 l=135
xrz4 rz3 vr vss sky130_fd_pr__res_high_po w=1.41 l=135

* VREF across R_u
xp0a vr ng vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ 4 units of 0.48 uA
xp0b vr ng vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xp0c vr ng vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xp0d vr ng vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xru1 vr ru1 vss sky130_fd_pr__res_high_po w=1.41 l=135 $ R_u = 20 x 31.4 kOhm
xru2 ru1 ru2 vss sky130_fd_pr__res_high_po w=1.41 l=135
xru3 ru2 ru3 vss sky130_fd_pr__res_high_po w=1.41 l=135
xru4 ru3 ru4 vss sky130_fd_pr__res_high_po w=1.41 l=135
xru5 ru4 ru5 vss sky130_fd_pr__res_high_po w=1.41 l=135
xru6 ru5 ru6 vss sky130_fd_pr__res_high_po w=1.41 l=135
xru7 ru6 ru7 vss sky130_fd_pr__res_high_po w=1.41 l=135
xru8 ru7 ru8 vss sky130_fd_pr__res_high_po w=1.41 l=135
xru9 ru8 ru9 vss sky130_fd_pr__res_high_po w=1.41 l=135
xru10 ru9 ru10 vss sky130_fd_pr__res_high_po w=1.41 l=135
xru11 ru10 ru11 vss sky130_fd_pr__res_high_po w=1.41 l=135
xru12 ru11 ru12 vss sky130_fd_pr__res_high_po w=1.41 l=135
xru13 ru12 ru13 vss sky130_fd_pr__res_high_po w=1.41 l=135
xru14 ru13 ru14 vss sky130_fd_pr__res_high_po w=1.41 l=135
xru15 ru14 ru15 vss sky130_fd_pr__res_high_po w=1.41 l=135
xru16 ru15 ru16 vss sky130_fd_pr__res_high_po w=1.41 l=135
xru17 ru16 ru17 vss sky130_fd_pr__res_high_po w=1.41 l=135
xru18 ru17 ru18 vss sky130_fd_pr__res_high_po w=1.41 l=135
xru19 ru18 ru19 vss sky130_fd_pr__res_high_po w=1.41 l=135
xru20 ru19 vss vss sky130_fd_pr__res_high_po w=1.41 l=135

* NMOS reference
xp1a nref ng vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xp1b nref ng vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xn0a nref nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ unit sink, 0.48 uA
xn0b nref nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* output sinks
xncomp ib_comp nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xnctl ib_ctl nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.26 l=8 ad=1.24 as=1.24 pd=9.1 ps=9.1 nf=1 $ 2.5 uA
xndrv ib_drv nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.85 l=8 ad=0.537 as=0.537 pd=4.28 ps=4.28 nf=1 $ 1.0 uA

* CTAT reference for the trim DAC, Vbe over the difference of two matched resistors
* The pump's diode drops and the VCO's load swing fall as the part warms, so the DAC current must
* fall by about a third from -20 to 85 C to hold the pump clock, and the output, at a fixed code.
* The loop holds I R_a + Vbe = I R_b, so I = Vbe/(R_b - R_a) with both amplifier inputs near 1.3 V.
xqc vss vss qe sky130_fd_pr__pnp_05v5_W3p40L3p40 $ diode-connected vertical PNP, 1 uA
xpca1 va ngg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ two units a branch, 1 uA; long, since R_b/(R_b - R_a) doubles their mismatch
xpca2 va ngg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xpcb1 vb ngg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xpcb2 vb ngg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xrca1 va ca1 vss sky130_fd_pr__res_high_po w=0.69 l=198 $ R_a, 7 units of about 94 kOhm, narrow for less capacitance on the string
xrca2 ca1 ca2 vss sky130_fd_pr__res_high_po w=0.69 l=198
xrca3 ca2 ca3 vss sky130_fd_pr__res_high_po w=0.69 l=198
xrca4 ca3 ca4 vss sky130_fd_pr__res_high_po w=0.69 l=198
xrca5 ca4 ca5 vss sky130_fd_pr__res_high_po w=0.69 l=198
xrca6 ca5 ca6 vss sky130_fd_pr__res_high_po w=0.69 l=198
xrca7 ca6 qe vss sky130_fd_pr__res_high_po w=0.69 l=198
xrcb1 vb cb1 vss sky130_fd_pr__res_high_po w=0.69 l=198 $ R_b, twice R_a
xrcb2 cb1 cb2 vss sky130_fd_pr__res_high_po w=0.69 l=198
xrcb3 cb2 cb3 vss sky130_fd_pr__res_high_po w=0.69 l=198
xrcb4 cb3 cb4 vss sky130_fd_pr__res_high_po w=0.69 l=198
xrcb5 cb4 cb5 vss sky130_fd_pr__res_high_po w=0.69 l=198
xrcb6 cb5 cb6 vss sky130_fd_pr__res_high_po w=0.69 l=198
xrcb7 cb6 cb7 vss sky130_fd_pr__res_high_po w=0.69 l=198
xrcb8 cb7 cb8 vss sky130_fd_pr__res_high_po w=0.69 l=198
xrcb9 cb8 cb9 vss sky130_fd_pr__res_high_po w=0.69 l=198
xrcb10 cb9 cb10 vss sky130_fd_pr__res_high_po w=0.69 l=198
xrcb11 cb10 cb11 vss sky130_fd_pr__res_high_po w=0.69 l=198
xrcb12 cb11 cb12 vss sky130_fd_pr__res_high_po w=0.69 l=198
xrcb13 cb12 cb13 vss sky130_fd_pr__res_high_po w=0.69 l=198
xrcb14 cb13 vss vss sky130_fd_pr__res_high_po w=0.69 l=198

* Filter va, so that at high frequency only vb, the negative path, reaches the amplifier
* Without it vb's longer string rolls off first, the difference turns positive near 100 kHz
* and the loop oscillates.
xcfa1 va vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 5 pF in all, 3.4 us with R_a
xcfa2 va vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcfa3 va vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcfa4 va vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcfa5 va vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* CTAT loop amplifier, as the reference loop's
xntailc tailc vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xnin1c ngc va tailc vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ va rises more slowly with the current than vb
xnin2c ndc fbc tailc vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xpload1c ndc ndc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xpload2c ngc ndc vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xccc1 ngg cczc sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 2 pF Miller with xccc2
xccc2 ngg cczc sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
cw_ccc cczc vss 40f $ wire load estimate, MIM bottom plates
* Nulling resistor, 470 kOhm
* The eight long gates on ngg put the second pole near the crossover, so the zero must sit below
* it; 190 kOhm, as in the reference loop, left 32 deg at ff_hot.
xrzc1 cczc rzc1 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrzc2 rzc1 rzc2 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrzc3 rzc2 rzc3 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrzc4 rzc3 rzc4 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrzc5 rzc4 vb vss sky130_fd_pr__res_high_po w=1.41 l=405

* CTAT loop start-up
* With no current both inputs sit at 0 V and the pair is off, so a weak pull-up holds ngg low
* until vb is high enough for the pair to take over.
xpstartc1 pstartc1 vss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ weak always-on pull-up, 3 x 20 um
xpstartc2 pstartc2 vss pstartc1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xpstartc3 sxc vss pstartc2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xnsensec sxc vb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xnstartc ngg sxc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* DAC reference sink
xpcd1 nrefc ngg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ four units, 2 uA
xpcd2 nrefc ngg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xpcd3 nrefc ngg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xpcd4 nrefc ngg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xnrefc1 nrefc nrefc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xnrefc2 nrefc nrefc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xnrefc3 nrefc nrefc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xnrefc4 nrefc nrefc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xndaca ib_dac nrefc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.72 l=16 ad=0.499 as=0.499 pd=4.02 ps=4.02 nf=1 $ 0.85 of a diode unit each, so the cold trim step keeps margin for mismatch
xndacb ib_dac nrefc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.72 l=16 ad=0.499 as=0.499 pd=4.02 ps=4.02 nf=1
xndacc ib_dac nrefc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.72 l=16 ad=0.499 as=0.499 pd=4.02 ps=4.02 nf=1
xndacd ib_dac nrefc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.72 l=16 ad=0.499 as=0.499 pd=4.02 ps=4.02 nf=1

* VDDA divider, trips near 2.9 V rising and 2.8 V falling
xphyst dv1 detb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ shorts one top unit once above threshold
xrd1 vdda dv1 vss sky130_fd_pr__res_high_po w=1.41 l=405 $ 93.7 kOhm, 17 over 12
xrd2 dv1 dv2 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd3 dv2 dv3 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd4 dv3 dv4 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd5 dv4 dv5 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd6 dv5 dv6 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd7 dv6 dv7 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd8 dv7 dv8 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd9 dv8 dv9 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd10 dv9 dv10 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd11 dv10 dv11 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd12 dv11 dv12 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd13 dv12 dv13 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd14 dv13 dv14 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd15 dv14 dv15 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd16 dv15 dv16 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd17 dv16 tap vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd18 tap dv18 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd19 dv18 dv19 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd20 dv19 dv20 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd21 dv20 dv21 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd22 dv21 dv22 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd23 dv22 dv23 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd24 dv23 dv24 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd25 dv24 dv25 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd26 dv25 dv26 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd27 dv26 dv27 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd28 dv27 dv28 vss sky130_fd_pr__res_high_po w=1.41 l=405
xrd29 dv28 vss vss sky130_fd_pr__res_high_po w=1.41 l=405

* VDDA detector
xndtail dtail vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xndin1 dlo tap dtail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xndin2 dd vref dtail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xpdload1 dd dd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xpdload2 dlo dd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xpdgain dok dlo vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xndgain dok vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xpdinv detb dok vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xndinv detb dok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* ready in the VDDA domain
xpbad1 pbad1 vss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ weak always-on pull-up, 3 x 20 um
xpbad2 pbad2 vss pbad1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xpbad3 bad vss pbad2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
xnbadi bad nref badx vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ needs the reference current
xnbadv badx dok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ and VDDA above threshold
xpok ok bad vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xnok ok bad vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* run, the same flag from an inverter of its own, releases the VCO ring (VCO note)
xprun run bad vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xnrun run bad vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

* ready in the VDD18 domain
xpshift nready vss vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 $ weak pull-up, ready low without VDDA
xnshift nready ok nshift vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xntap nshift tap vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ off below about 2 V, where ok is not driven
xpready ready nready vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xnready ready nready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1

.ends bias_core
