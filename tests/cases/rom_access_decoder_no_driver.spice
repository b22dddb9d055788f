* test case: rom_access_decoder.spice without the pfets of wl[1]
.subckt rom_decoder a1 a1b a2 a2b a3 a3b clk wl[0] wl[1] vdd vss
X0 xrow0_y clk xrow0_m3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
X1 xrow0_m3 a3b xrow0_m2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
X2 xrow0_m2 a2b xrow0_m1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
X3 xrow0_m1 a1b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
X4 xrow0_y a1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X5 vdd a2b xrow0_y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X6 xrow0_y a3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X7 vdd clk xrow0_y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X8 wl[0] xrow0_y vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
X9 wl[0] xrow0_y vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
X10 xrow1_y clk xrow1_m3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X11 xrow1_m3 a3b xrow1_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X12 xrow1_m2 a2b xrow1_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X13 xrow1_m1 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X14 xrow1_y a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X15 vdd a2b xrow1_y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X16 xrow1_y a3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X17 vdd clk xrow1_y vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X20 wl[1] xrow1_y vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
Cw0 wl[0] vss 1.5e-15
Cw1 wl[1] vss 1.6e-15
Cw2 xrow0_y vss 8e-16
Cw3 xrow1_y vss 8e-16
Cw4 clk vss 1e-15
.ends rom_decoder
