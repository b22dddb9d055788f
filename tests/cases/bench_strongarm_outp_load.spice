* strongarm_core, the comparator renamed by the test with xp, xn and tail
* as ports, and 100 fF more on outp
.subckt strongarm inp inn clk outp outn vdd vss
xcore inp inn clk outp outn vdd vss xp xn tail strongarm_core
cload outp vss 100f
.ends
