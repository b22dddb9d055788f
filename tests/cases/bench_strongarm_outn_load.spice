* strongarm_core, the comparator renamed by the test with xp, xn and tail
* as ports, and 100 fF more on outn
.subckt strongarm inp inn clk outp outn vdd vss
xcore inp inn clk outp outn vdd vss xp xn tail strongarm_core
cload outn vss 100f
.ends
