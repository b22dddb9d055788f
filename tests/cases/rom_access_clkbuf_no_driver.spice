* test case: rom_access_clkbuf.spice without the pfets of clkp
.subckt rom_clkbuf clk clkb clkp vdd vss
X0 clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X1 clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
X4 clkp clkn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X5 vss clkn clkp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X6 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
X7 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
Cw0 clkn vss 1e-15
Cw1 clk clkn 2e-16
Cw2 clkp vss 2e-15
Cw3 clkb vss 5e-16
.ends rom_clkbuf
