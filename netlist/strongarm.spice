* strongarm comparator: clocked tail, input pair, cross-coupled latch with
* reset pfets on its four inner nodes, and an sr latch of nand gates behind
* two buffer inverters a side; outp high when inp is above inn
.subckt strongarm inp inn clk outp outn vdd vss
xtail1 tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xtail2 tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xpair inp inn xp xn tail vss diff_pair

* latch; at 1/0.15 the nfets' mismatch raised the offset sigma from 1.61
* to 2.05 mV (30 samples at tt on the schematic), hence 2/0.3
xln1 lp ln xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
xln2 lp ln xp vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
xln3 ln lp xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
xln4 ln lp xn vss sky130_fd_pr__nfet_01v8 w=2 l=0.3
xlp1 lp ln vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xlp2 ln lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15

* reset
xr1 lp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xr2 ln clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xr3 xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xr4 xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15

* buffers keep the sr latch's state off lp and ln, whose load would
* otherwise depend on the last decision
xbp1 bp lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xbn1 bp lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xbp2 sp bp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xbn2 sp bp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xbp3 bn ln vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xbn3 bn ln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xbp4 sn bn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xbn4 sn bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* sr latch
xsp1 outp sp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xsp2 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xsn1 outp sp sa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xsn2 sa outn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xsp3 outn sn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xsp4 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xsn3 outn sn sb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xsn4 sb outp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
.ends
