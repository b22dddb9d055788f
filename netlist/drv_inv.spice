* driver inverter
.subckt drv_inv a y vdd vss
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
