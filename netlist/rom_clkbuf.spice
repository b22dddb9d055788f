* clock buffer: clkb is clk inverted once, clkp is clk through two inverters
.subckt rom_clkbuf clk clkb clkp vdd vss
xclkb_n1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xclkb_n2 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xclkb_n3 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xclkb_n4 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xclkb_p1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xclkb_p2 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xclkb_p3 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xclkb_p4 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xclkn_n1 clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xclkn_n2 clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xclkn_p1 clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xclkn_p2 clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xclkp_n1 clkp clkn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xclkp_n2 clkp clkn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xclkp_n3 clkp clkn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xclkp_n4 clkp clkn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xclkp_n5 clkp clkn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xclkp_n6 clkp clkn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xclkp_n7 clkp clkn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xclkp_n8 clkp clkn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xclkp_p1 clkp clkn vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xclkp_p2 clkp clkn vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xclkp_p3 clkp clkn vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xclkp_p4 clkp clkn vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xclkp_p5 clkp clkn vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xclkp_p6 clkp clkn vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xclkp_p7 clkp clkn vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xclkp_p8 clkp clkn vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
