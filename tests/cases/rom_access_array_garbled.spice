* test case: rom_access_array.spice with an S for a 5 in the value of Cw4
.subckt rom_array wl[0] wl[1] bl[0] bl[1] clk vdd vss
X0 bl[0] wl[0] vss vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X1 nc_0_1 wl[0] vss vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X2 vss wl[1] bl[0] vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X3 bl[1] wl[1] vss vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X4 vdd clk bl[0] vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X5 bl[1] clk vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
Cw0 bl[0] vss 2.5e-15
Cw1 bl[0] bl[1] 4e-16
Cw2 bl[1] vss 2.2e-15
Cw3 wl[0] vss 6e-15
Cw4 wl[1] vss 6.5e-1S
Cw5 wl[0] bl[0] 3e-16
Cw6 bl[1] wl[1] 3e-16
Cw7 clk vss 1.1e-15
Cw8 vdd vss 4.2e-15
Cw9 nc_0_1 wl[0] 1e-16
.ends rom_array
