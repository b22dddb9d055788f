* bottom-plate switch: two pfet fingers from vref to p, one nfet finger from p to vss
.subckt bp_switch in p vref vdd vss
xp1 p in vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xp2 p in vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn1 p in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
