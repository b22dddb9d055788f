* stand-in for rom16x12 in the read bench, ideal elements only, for
* tests/rom_read.test; it is never simulated by sign-off. the deck that
* includes it sets vdd, stored_0 to stored_15 (the words held),
* standin_delay, slow_bit, slow_delay and open_latch.
* the address latch (la, transparent while clk is below 0.3 vdd) feeds the
* word latch (lb, transparent above 0.7 vdd), and the previous-word latch
* (lc, transparent below 0.3 vdd) keeps the word of the last high phase;
* each latch is a switch onto 10 fF, read through a buffer.
* in each high phase q moves from the bit of lc to the bit of lb as s rises:
* s is clk delayed by standin_delay through a matched line and smoothed by
* 1 kOhm and 0.5 pF, so q crosses vdd/2 at standin_delay + 0.3474 ns after
* the 50 % point of the clock edge. bit slow_bit takes slow_delay instead.
* open_latch = 1 holds the address latch transparent (the fault of DR12).
.subckt rom16x12 a[0] a[1] a[2] a[3] clk q[0] q[1] q[2] q[3] q[4] q[5] q[6] q[7] q[8] q[9] q[10] q[11] vdd vss
.model low_switch sw vt={-0.3 * vdd} vh=0 ron=10 roff=1e12
.model high_switch sw vt={0.7 * vdd} vh=0 ron=10 roff=1e12
sla0 a[0] la0 vss clk_gate low_switch
cla0 la0 vss 10f
ela0 la0_out vss la0 vss 1
slb0 la0_out lb0 clk vss high_switch
clb0 lb0 vss 10f
elb0 lb0_out vss lb0 vss 1
slc0 lb0_out lc0 vss clk low_switch
clc0 lc0 vss 10f
sla1 a[1] la1 vss clk_gate low_switch
cla1 la1 vss 10f
ela1 la1_out vss la1 vss 1
slb1 la1_out lb1 clk vss high_switch
clb1 lb1 vss 10f
elb1 lb1_out vss lb1 vss 1
slc1 lb1_out lc1 vss clk low_switch
clc1 lc1 vss 10f
sla2 a[2] la2 vss clk_gate low_switch
cla2 la2 vss 10f
ela2 la2_out vss la2 vss 1
slb2 la2_out lb2 clk vss high_switch
clb2 lb2 vss 10f
elb2 lb2_out vss lb2 vss 1
slc2 lb2_out lc2 vss clk low_switch
clc2 lc2 vss 10f
sla3 a[3] la3 vss clk_gate low_switch
cla3 la3 vss 10f
ela3 la3_out vss la3 vss 1
slb3 la3_out lb3 clk vss high_switch
clb3 lb3 vss 10f
elb3 lb3_out vss lb3 vss 1
slc3 lb3_out lc3 vss clk low_switch
clc3 lc3 vss 10f
bgate clk_gate vss v = {open_latch} ? 0 : v(clk)
bnew new vss v = (v(lb0) > {vdd / 2}) + 2 * (v(lb1) > {vdd / 2}) + 4 * (v(lb2) > {vdd / 2}) + 8 * (v(lb3) > {vdd / 2})
bold old vss v = (v(lc0) > {vdd / 2}) + 2 * (v(lc1) > {vdd / 2}) + 4 * (v(lc2) > {vdd / 2}) + 8 * (v(lc3) > {vdd / 2})
tline clk vss late vss z0=1k td={standin_delay}
rline late vss 1k
ebuffer buffered vss late vss 1
rsmooth buffered s 1k
csmooth s vss 0.5p
tslow clk vss slow_late vss z0=1k td={slow_delay}
rslow slow_late vss 1k
eslow slow_buffered vss slow_late vss 1
rslow_smooth slow_buffered slow_s 1k
cslow_smooth slow_s vss 0.5p
xq0 new old s slow_s q[0] vss rom_standin_bit bit=0
xq1 new old s slow_s q[1] vss rom_standin_bit bit=1
xq2 new old s slow_s q[2] vss rom_standin_bit bit=2
xq3 new old s slow_s q[3] vss rom_standin_bit bit=3
xq4 new old s slow_s q[4] vss rom_standin_bit bit=4
xq5 new old s slow_s q[5] vss rom_standin_bit bit=5
xq6 new old s slow_s q[6] vss rom_standin_bit bit=6
xq7 new old s slow_s q[7] vss rom_standin_bit bit=7
xq8 new old s slow_s q[8] vss rom_standin_bit bit=8
xq9 new old s slow_s q[9] vss rom_standin_bit bit=9
xq10 new old s slow_s q[10] vss rom_standin_bit bit=10
xq11 new old s slow_s q[11] vss rom_standin_bit bit=11
.ends

.subckt rom_standin_bit new old s slow_s q vss bit=0
.param b0 = {floor(stored_0 / pow(2, bit)) - 2 * floor(stored_0 / pow(2, bit + 1))}
.param b1 = {floor(stored_1 / pow(2, bit)) - 2 * floor(stored_1 / pow(2, bit + 1))}
.param b2 = {floor(stored_2 / pow(2, bit)) - 2 * floor(stored_2 / pow(2, bit + 1))}
.param b3 = {floor(stored_3 / pow(2, bit)) - 2 * floor(stored_3 / pow(2, bit + 1))}
.param b4 = {floor(stored_4 / pow(2, bit)) - 2 * floor(stored_4 / pow(2, bit + 1))}
.param b5 = {floor(stored_5 / pow(2, bit)) - 2 * floor(stored_5 / pow(2, bit + 1))}
.param b6 = {floor(stored_6 / pow(2, bit)) - 2 * floor(stored_6 / pow(2, bit + 1))}
.param b7 = {floor(stored_7 / pow(2, bit)) - 2 * floor(stored_7 / pow(2, bit + 1))}
.param b8 = {floor(stored_8 / pow(2, bit)) - 2 * floor(stored_8 / pow(2, bit + 1))}
.param b9 = {floor(stored_9 / pow(2, bit)) - 2 * floor(stored_9 / pow(2, bit + 1))}
.param b10 = {floor(stored_10 / pow(2, bit)) - 2 * floor(stored_10 / pow(2, bit + 1))}
.param b11 = {floor(stored_11 / pow(2, bit)) - 2 * floor(stored_11 / pow(2, bit + 1))}
.param b12 = {floor(stored_12 / pow(2, bit)) - 2 * floor(stored_12 / pow(2, bit + 1))}
.param b13 = {floor(stored_13 / pow(2, bit)) - 2 * floor(stored_13 / pow(2, bit + 1))}
.param b14 = {floor(stored_14 / pow(2, bit)) - 2 * floor(stored_14 / pow(2, bit + 1))}
.param b15 = {floor(stored_15 / pow(2, bit)) - 2 * floor(stored_15 / pow(2, bit + 1))}
.param slow = {bit == slow_bit ? 1 : 0}
bnew_bit new_bit vss v = (abs(v(new) - 0) < 0.5) * {b0} + (abs(v(new) - 1) < 0.5) * {b1} + (abs(v(new) - 2) < 0.5) * {b2} + (abs(v(new) - 3) < 0.5) * {b3} + (abs(v(new) - 4) < 0.5) * {b4} + (abs(v(new) - 5) < 0.5) * {b5} + (abs(v(new) - 6) < 0.5) * {b6} + (abs(v(new) - 7) < 0.5) * {b7} + (abs(v(new) - 8) < 0.5) * {b8} + (abs(v(new) - 9) < 0.5) * {b9} + (abs(v(new) - 10) < 0.5) * {b10} + (abs(v(new) - 11) < 0.5) * {b11} + (abs(v(new) - 12) < 0.5) * {b12} + (abs(v(new) - 13) < 0.5) * {b13} + (abs(v(new) - 14) < 0.5) * {b14} + (abs(v(new) - 15) < 0.5) * {b15}
bold_bit old_bit vss v = (abs(v(old) - 0) < 0.5) * {b0} + (abs(v(old) - 1) < 0.5) * {b1} + (abs(v(old) - 2) < 0.5) * {b2} + (abs(v(old) - 3) < 0.5) * {b3} + (abs(v(old) - 4) < 0.5) * {b4} + (abs(v(old) - 5) < 0.5) * {b5} + (abs(v(old) - 6) < 0.5) * {b6} + (abs(v(old) - 7) < 0.5) * {b7} + (abs(v(old) - 8) < 0.5) * {b8} + (abs(v(old) - 9) < 0.5) * {b9} + (abs(v(old) - 10) < 0.5) * {b10} + (abs(v(old) - 11) < 0.5) * {b11} + (abs(v(old) - 12) < 0.5) * {b12} + (abs(v(old) - 13) < 0.5) * {b13} + (abs(v(old) - 14) < 0.5) * {b14} + (abs(v(old) - 15) < 0.5) * {b15}
bq q vss v = {vdd} * (v(old_bit) + (v(new_bit) - v(old_bit)) * ((1 - {slow}) * v(s) + {slow} * v(slow_s)) / {vdd})
.ends
