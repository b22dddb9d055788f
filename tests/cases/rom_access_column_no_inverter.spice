* test case: rom_access_column.spice with the inverter pfet gated by clkb
.subckt rom_column bl0 bl1 s0 s1 clk clkb q vdd vss
X0 bl0 s0 sense vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X1 sense s1 bl1 vss sky130_fd_pr__nfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X2 sense clk vdd vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
X3 vdd sensed sense vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X4 sensed clkb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.4872 pd=3.94 as=0.4872 ps=3.94 w=1.68 l=0.15
X5 sensed sense vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X6 sensed clk latched vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X7 latched clkb sensed vdd sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=0.15
Cw0 bl0 vss 8e-16
Cw1 bl1 vss 9.5e-16
Cw2 sense vss 1.2e-15
Cw3 sensed vss 9e-16
Cw4 sense sensed 2e-16
Cw5 bl0 s0 1e-16
.ends rom_column
