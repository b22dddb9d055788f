* address latch, transparent while clk is low and holding while clk is high
.subckt rom_alatch d clk clkb q qb vdd vss
xpass_n d clkb x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xpass_p d clk x vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15
xhold_n x clk hold_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xkeep_n hold_n n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xhold_p x clkb hold_p vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15
xkeep_p hold_p n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15
xsense_n n1 x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xsense_p n1 x vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15
xqb_n1 qb x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xqb_n2 qb x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xqb_p1 qb x vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xqb_p2 qb x vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xq_n1 q n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xq_n2 q n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xq_p1 q n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xq_p2 q n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
