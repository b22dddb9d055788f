* test case: a schematic ladder, whose plate has no wiring
.subckt cxc_ladder p[10] top vss
xc1 top p[10] sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2 top p[10] sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends
