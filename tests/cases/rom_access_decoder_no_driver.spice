* test case: rom_access_decoder.spice without the pfets of wl[1]
.subckt rom_decoder a1 a1b a2 a2b a3 a3b clk wl[0] wl[1] vdd vss
X0 wl[0] n0 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.9744 pd=7.30 as=0.9744 ps=7.30 w=3.36 l=0.15
X1 wl[0] n0 vss vss sky130_fd_pr__nfet_01v8 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 w=1.68 l=0.15
X4 wl[1] n1 vss vss sky130_fd_pr__nfet_01v8 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 w=1.68 l=0.15
Cw0 wl[0] vss 1.5e-15
Cw1 wl[1] vss 1.6e-15
Cw2 n0 vss 4e-16
.ends rom_decoder
