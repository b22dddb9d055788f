* drawn case with n5 and n6 coupled only to each other
.subckt cxc_ladder p[2] p[1] p[0] top rep rst vcm vss
X1 n0 p[0] sky130_fd_pr__cap_mim_m3_1 w=1 l=1
X2 n0 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
C1 n0 vss 1f
X3 n0 n1 sky130_fd_pr__cap_mim_m3_1 w=2 l=1
X4 n1 p[1] sky130_fd_pr__cap_mim_m3_1 l=1 w=1
C2 n1 vss 0.5e-15
* a comment between a line and its continuation
X5 n1 top sky130_fd_pr__cap_mim_m3_1
+ l=1 w=2
X6 top p[2] sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2
C3 top p[1] 0.2fF
C4 top vss 1.5e-15
C5 p[0] vss 3f
X7 vss vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
X8 rep vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
X9 n0 rst vcm vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X10 rep rst vcm vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
C6 n5 n6 1f
.ends cxc_ladder
