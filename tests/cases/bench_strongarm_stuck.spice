* stand-in for strongarm that never resolves: lp and ln held at vdd, the
* outputs low
.subckt strongarm inp inn clk outp outn vdd vss
rlp lp vdd 10k
rln ln vdd 10k
routp outp vss 10k
routn outn vss 10k
.ends
