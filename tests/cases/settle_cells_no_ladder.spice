* test case: cells without the ladder
.subckt bp_switch in p vref vdd vss
xn1 p in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
