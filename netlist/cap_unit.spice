* cap_unit: one 4 um by 4 um mim unit
.subckt cap_unit top bot
xc1 top bot sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends
