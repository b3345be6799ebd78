* Bias and reference currents

.subckt bias vdda vdd18 vref ib_ctl ib_drv ib_dac ib_comp ready run vss
xcore vdda vdd18 vref ib_ctl ib_drv ib_dac ib_comp ready run vr vr vss bias_core
.ends bias

* The wrapper above closes the reference loop. The vr and fbin ports let a
* testbench open it at the amplifier gate for a loop-gain measurement.
.subckt bias_core vdda vdd18 vref ib_ctl ib_drv ib_dac ib_comp ready run vr fbin vss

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
xndaca ib_dac nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.95 l=8 ad=0.276 as=0.276 pd=2.48 ps=2.48 nf=1 $ 0.95 of a unit each, so the trim step keeps margin for mismatch
xndacb ib_dac nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.95 l=8 ad=0.276 as=0.276 pd=2.48 ps=2.48 nf=1
xndacc ib_dac nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.95 l=8 ad=0.276 as=0.276 pd=2.48 ps=2.48 nf=1
xndacd ib_dac nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.95 l=8 ad=0.276 as=0.276 pd=2.48 ps=2.48 nf=1
xncomp ib_comp nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xnctl ib_ctl nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4.26 l=8 ad=1.24 as=1.24 pd=9.1 ps=9.1 nf=1 $ 2.5 uA
xndrv ib_drv nref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.85 l=8 ad=0.537 as=0.537 pd=4.28 ps=4.28 nf=1 $ 1.0 uA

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
