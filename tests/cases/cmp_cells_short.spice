* test case: a capacitor on lp with no value
.subckt diff_pair inp inn dp dn tail vss
C1 dp vss 10f
.ends diff_pair
.subckt strongarm inp inn clk outp outn vdd vss
X0 lp ln xp vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 lp vss
Cw1 lp ln 2.5e-16
Cw2 ln vss 1e-15
Cw3 xp vss 2e-15
Cw4 vss xn 2.5e-15
Cw5 xp xn 1e-16
Cw6 lp xp 3e-16
Cw7 bp vss 0.4f
Cw8 bn vss 6e-16
Cw9 sp vss 7e-16
Cw10 sn vss
+ 5e-16
Cw11 outp vss 1.2e-15
Cw12 outn vss 9e-16
Cw13 outp outn 1e-16
Cw14 vdd vss 5e-15
.ends strongarm
