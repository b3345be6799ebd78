* Stress measure stack, as an extraction writes it

* The middle net is renamed and the devices renumbered, as Magic does.
.subckt stress_stack top bottom gate well
X0 top gate a_52_18 well sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.14 ps=1.28 w=1 l=0.5
X1 a_52_18 gate bottom well sky130_fd_pr__pfet_g5v0d10v5 ad=0.14 pd=1.28 as=0.29 ps=2.58 w=1 l=0.5
Cw0 a_52_18 well 1.2e-16
.ends stress_stack
