* Stress measure stack, as drawn in the schematic

.subckt stress_stack top bottom gate well
xp1 top gate mid well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xp2 mid gate bottom well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.ends stress_stack
