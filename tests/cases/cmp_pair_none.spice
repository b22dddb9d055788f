* test case: no diff_pair
.subckt strongarm inp inn clk outp outn vdd vss
.ends
