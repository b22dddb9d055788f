* rom read column: bitline mux, precharged sense node, skewed inverter with
* a keeper, and an output latch transparent while clk is high
.subckt rom_column bl0 bl1 s0 s1 clk clkb q vdd vss
xpass0 bl0 s0 sense vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xpass1 bl1 s1 sense vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15

* a narrow precharge device restores sense slowly after clk falls, which
* keeps sense_b high until clkb has closed the latch
xprecharge sense clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xkeeper sense sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1

* skewed inverter
xsense_p sense_b sense vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xsense_n sense_b sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* latch: forward tristate, feedback inverter, hold tristate
xforward_pd forward_p sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xforward_pc q clkb forward_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
xforward_nc q clk forward_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xforward_nd forward_n sense_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xfeedback_p qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xfeedback_n qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xhold_pd hold_p qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xhold_pc q clk hold_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xhold_nc q clkb hold_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xhold_nd hold_n qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
