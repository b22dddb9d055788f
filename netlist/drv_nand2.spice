* 2-input nand driver, the b nfet on vss
.subckt drv_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
