* row 0 retuned: 9 series units, two fine units and 3 dummies
.subckt cxc_link_0 p node next rst vcm vss
xs1 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs2 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs3 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs4 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs5 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs6 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs7 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs8 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs9 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xf1 node next sky130_fd_pr__cap_mim_m3_1 w=2.84 l=2.84
xf2 node next sky130_fd_pr__cap_mim_m3_1 w=2.84 l=2.84
xd1 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd2 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xd3 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1 node p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2 node p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3 node p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc4 node p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc5 node p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm1 node rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
.ends

* row 1 retuned: 11 series units, two fine units and 1 dummies
.subckt cxc_link_1 p node next rst vcm vss
xs1 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs2 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs3 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs4 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs5 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs6 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs7 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs8 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs9 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs10 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs11 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xf1 node next sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xf2 node next sky130_fd_pr__cap_mim_m3_1 w=3.05 l=3.05
xd1 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1 node p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2 node p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3 node p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc4 node p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc5 node p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm1 node rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
.ends

* row 2 retuned: 12 series units, two fine units and 0 dummies
.subckt cxc_link_2 p node next rst vcm vss
xs1 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs2 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs3 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs4 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs5 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs6 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs7 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs8 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs9 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs10 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs11 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs12 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xf1 node next sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xf2 node next sky130_fd_pr__cap_mim_m3_1 w=3.28 l=3.28
xc1 node p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2 node p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3 node p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc4 node p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc5 node p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm1 node rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
.ends

* c-xc ladder: termination, links b0 to b9, node 10 on top, replica rep,
* dummy ring; cxc_link and dummy_ring come from their own netlists
.subckt cxc_ladder p[10] p[9] p[8] p[7] p[6] p[5] p[4] p[3] p[2] p[1] p[0] top rep rb rst vcm vss
xring vss dummy_ring

* termination, 3 units from n0 to vss, and 16 dummies
xt1 n0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xt2 n0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xt3 n0 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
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
xtd13 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtd14 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtd15 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xtd16 vss vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* links
xl0 p[0] n0 n1 rst vcm vss cxc_link_0
xl1 p[1] n1 n2 rst vcm vss cxc_link_1
xl2 p[2] n2 n3 rst vcm vss cxc_link_2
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
