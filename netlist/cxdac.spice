* trim switch: six pfet fingers from vref to p, two nfet fingers from p to vss
.subckt bp_switch_trim in p vref vdd vss
xp1 p in vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xp2 p in vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xp3 p in vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xp4 p in vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xp5 p in vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xp6 p in vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn1 p in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xn2 p in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends

* dac block: the c-xc ladder, a driver and a bottom-plate switch per bit,
* and the offset trim on rep, gated to the held code while rst is high
.subckt cxdac b[10] b[9] b[8] b[7] b[6] b[5] b[4] b[3] b[2] b[1] b[0] rst trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] top rep vcm vref vdd vss
xladder p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 top rep rb rst vcm vss cxc_ladder

* replica load, always on: rb follows a kick as the bit switches let the
* bottom plates of top follow it
xload1 rb vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xload2 rb vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xload3 rb vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* bit drivers and switches, b high puts the bottom plate on vref
xdrv0 b[0] g0 vdd vss drv_inv
xsw0 g0 p0 vref vdd vss bp_switch
xdrv1 b[1] g1 vdd vss drv_inv
xsw1 g1 p1 vref vdd vss bp_switch
xdrv2 b[2] g2 vdd vss drv_inv
xsw2 g2 p2 vref vdd vss bp_switch
xdrv3 b[3] g3 vdd vss drv_inv
xsw3 g3 p3 vref vdd vss bp_switch
xdrv4 b[4] g4 vdd vss drv_inv
xsw4 g4 p4 vref vdd vss bp_switch
xdrv5 b[5] g5 vdd vss drv_inv
xsw5 g5 p5 vref vdd vss bp_switch
xdrv6 b[6] g6 vdd vss drv_inv
xsw6 g6 p6 vref vdd vss bp_switch
xdrv7 b[7] g7 vdd vss drv_inv
xsw7 g7 p7 vref vdd vss bp_switch
xdrv8 b[8] g8 vdd vss drv_inv
xsw8 g8 p8 vref vdd vss bp_switch
xdrv9 b[9] g9 vdd vss drv_inv
xsw9 g9 p9 vref vdd vss bp_switch
xdrv10 b[10] g10 vdd vss drv_inv
xsw10 g10 p10 vref vdd vss bp_switch

* trim plates: code 15 while rst is high, trim[6:0] once rst is low; the
* rise from 15 to the code at release centres the systematic offset of top
* over rep near code 64
xrstb rst rstb vdd vss drv_inv
xgate0 trim[0] rst h0 vdd vss drv_nor2
xgate1 trim[1] rst h1 vdd vss drv_nor2
xgate2 trim[2] rst h2 vdd vss drv_nor2
xgate3 trim[3] rst h3 vdd vss drv_nor2
xgate4 trim[4] rstb h4 vdd vss drv_nand2
xgate5 trim[5] rstb h5 vdd vss drv_nand2
xgate6 trim[6] rstb h6 vdd vss drv_nand2
xtsw0 h0 q0 vref vdd vss bp_switch_trim
xtsw1 h1 q1 vref vdd vss bp_switch_trim
xtsw2 h2 q2 vref vdd vss bp_switch_trim
xtsw3 h3 q3 vref vdd vss bp_switch_trim
xtsw4 h4 q4 vref vdd vss bp_switch_trim
xtsw5 h5 q5 vref vdd vss bp_switch_trim
xtsw6 h6 q6 vref vdd vss bp_switch_trim
xtrim q6 q5 q4 q3 q2 q1 q0 rep rst vcm vss trim_bank
.ends
