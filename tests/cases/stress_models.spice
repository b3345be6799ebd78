* Stand-ins for the kit devices, so the stress tests need no model files

.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
r1 d s 1meg
r2 g b 1meg
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
r1 c0 c1 1meg
.ends
