* cap_small: one 2 um by 2 um mim unit of the trim bank
.subckt cap_small top bot
xc1 top bot sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
