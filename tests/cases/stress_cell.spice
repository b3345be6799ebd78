* Stress measure test cell

.subckt stress_cell a b c d
xp1 a b c d sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
xc1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends stress_cell

.subckt stress_pnp a b c
xq1 a b c sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends stress_pnp

* Stand-ins for the kit devices, so the test needs no model files
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1
r1 d s 1meg
r2 g b 1meg
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
r1 c0 c1 1meg
.ends
.subckt sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e
r1 c b 1meg
r2 b e 1meg
.ends
