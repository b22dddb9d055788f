* wordline decoder: wl[i] is high while clk is high and a3 a2 a1 spell i, a1 the lowest bit
.subckt rom_decoder a1 a1b a2 a2b a3 a3b clk wl[0] wl[1] wl[2] wl[3] wl[4] wl[5] wl[6] wl[7] vdd vss
xrow0 a1b a2b a3b clk wl[0] vdd vss rom_decoder_row
xrow1 a1 a2b a3b clk wl[1] vdd vss rom_decoder_row
xrow2 a1b a2 a3b clk wl[2] vdd vss rom_decoder_row
xrow3 a1 a2 a3b clk wl[3] vdd vss rom_decoder_row
xrow4 a1b a2b a3 clk wl[4] vdd vss rom_decoder_row
xrow5 a1 a2b a3 clk wl[5] vdd vss rom_decoder_row
xrow6 a1b a2 a3 clk wl[6] vdd vss rom_decoder_row
xrow7 a1 a2 a3 clk wl[7] vdd vss rom_decoder_row
.ends

* nand of a1 a2 a3 clk, clk nearest the output, and the wordline inverter
.subckt rom_decoder_row a1 a2 a3 clk wl vdd vss
xn1 m1 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
xn2 m2 a2 m1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
xn3 m3 a3 m2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
xn4 y clk m3 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
xp1 y a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xp2 y a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xp3 y a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xp4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xwn1 wl y vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
xwn2 wl y vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
xwn3 wl y vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
xwn4 wl y vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
xwp1 wl y vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xwp2 wl y vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xwp3 wl y vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
xwp4 wl y vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends
