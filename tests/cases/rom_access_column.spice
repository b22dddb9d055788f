* test case: rom_column in the form of the extraction with a few capacitors
* written by hand: mux, sense precharge, keeper, skewed inverter and the
* output latch
.subckt rom_column bl0 bl1 s0 s1 clk clkb q vdd vss
X0 bl0 s0 sense vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X1 sense s1 bl1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X2 sense clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X3 vdd sense_b sense vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1
X4 sense_b sense vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X5 sense_b sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 forward_p sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
X7 q clkb forward_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
X8 q clk forward_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X9 forward_n sense_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X10 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X11 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X12 hold_p qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X13 q clk hold_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X14 q clkb hold_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X15 hold_n qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 bl0 vss 8e-16
Cw1 bl1 vss 9.5e-16
Cw2 sense vss 1.2e-15
Cw3 sense_b vss 9e-16
Cw4 sense sense_b 2e-16
Cw5 bl0 s0 1e-16
Cw6 clk vss 5e-16
Cw7 q vss 1.5e-15
.ends rom_column
