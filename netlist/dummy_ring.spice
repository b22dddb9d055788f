* dummy ring of 66 units around the 19 by 12 array of the ladder, both plates on vss
.subckt dummy_ring vss
xd1 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd2 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd3 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd4 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd5 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd6 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd7 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd8 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd9 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd10 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd11 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd12 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd13 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd14 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd15 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd16 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd17 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd18 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd19 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd20 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd21 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd22 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd23 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd24 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd25 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd26 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd27 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd28 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd29 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd30 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd31 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd32 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd33 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd34 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd35 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd36 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd37 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd38 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd39 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd40 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd41 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd42 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd43 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd44 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd45 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd46 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd47 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd48 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd49 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd50 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd51 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd52 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd53 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd54 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd55 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd56 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd57 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd58 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd59 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd60 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd61 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd62 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd63 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd64 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd65 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd66 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends
