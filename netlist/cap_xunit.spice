* three mim units in parallel
.subckt cap_xunit top bot
xc1 top bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2 top bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3 top bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends
