* strongarm_core, the comparator renamed by the test with xp, xn and tail
* as ports, behind a source of planted_offset in series with inp: it
* decides high when inp is above inn by its own offset plus planted_offset
.subckt strongarm inp inn clk outp outn vdd vss
vplanted inp inp_core {planted_offset}
xcore inp_core inn clk outp outn vdd vss xp xn tail strongarm_core
.ends
