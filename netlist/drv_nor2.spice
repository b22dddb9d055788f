* 2-input nor driver, the b pfet on vdd
.subckt drv_nor2 a b y vdd vss
xpa y a mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
