* test case: a finger multiplied by m
.subckt diff_pair inp inn dp dn tail vss
xa1 dp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xa2 dp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xa3 dp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2
xa4 dp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xa5 dp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xa6 dp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xa7 dp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xa8 dp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xb1 dn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xb2 dn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xb3 dn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xb4 dn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xb5 dn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xb6 dn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xb7 dn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xb8 dn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xd1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
xd2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends
