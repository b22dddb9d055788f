* one c-xc link: series xc of 14 units from node to next, shunt c of 5 units
* from node to its bottom plate p, and the reset nfet from node to vcm
.subckt cxc_link p node next rst vcm vss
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
xs13 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xs14 node next sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc1 node p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2 node p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3 node p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc4 node p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc5 node p sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xm1 node rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
.ends
