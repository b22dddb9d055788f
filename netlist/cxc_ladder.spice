* c-xc ladder: termination, links b0 to b9, node 10 on top, replica rep,
* dummy ring; cxc_link and dummy_ring come from their own netlists
.subckt cxc_ladder p[10] p[9] p[8] p[7] p[6] p[5] p[4] p[3] p[2] p[1] p[0] top rep rb rst vcm vss
xring vss dummy_ring

* termination, 7 units from n0 to vss, and 12 dummies
xt1 n0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xt2 n0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xt3 n0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xt4 n0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xt5 n0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xt6 n0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xt7 n0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtd1 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtd2 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtd3 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtd4 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtd5 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtd6 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtd7 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtd8 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtd9 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtd10 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtd11 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtd12 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* links
xl0 p[0] n0 n1 rst vcm vss cxc_link
xl1 p[1] n1 n2 rst vcm vss cxc_link
xl2 p[2] n2 n3 rst vcm vss cxc_link
xl3 p[3] n3 n4 rst vcm vss cxc_link
xl4 p[4] n4 n5 rst vcm vss cxc_link
xl5 p[5] n5 n6 rst vcm vss cxc_link
xl6 p[6] n6 n7 rst vcm vss cxc_link
xl7 p[7] n7 n8 rst vcm vss cxc_link
xl8 p[8] n8 n9 rst vcm vss cxc_link
xl9 p[9] n9 top rst vcm vss cxc_link

* node 10, 5 shunt units, and the replica of 11 units, 8 to rb and 3 to vss,
* and three dummies
xc1 top p[10] sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2 top p[10] sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3 top p[10] sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc4 top p[10] sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc5 top p[10] sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm10 top rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
xr1 rep rb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xr2 rep rb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xr3 rep rb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xr4 rep rb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xr5 rep rb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xr6 rep rb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xr7 rep rb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xr8 rep rb sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xr9 rep vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xr10 rep vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xr11 rep vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrd1 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrd2 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrd3 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm11 rep rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
.ends
