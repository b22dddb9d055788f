* test case: wiring of an extracted strongarm, lp 2.3, ln 1.5, xp 2.5,
* xn 2.7, bp 0.4, bn 0.6, sp 0.7, sn 0.5, outp 1.4 and outn 1.1 fF; a
* capacitor between a net and its partner counts twice on each, and only
* capacitors inside strongarm count
.subckt diff_pair inp inn dp dn tail vss
C1 dp vss 10f
.ends diff_pair
.subckt strongarm inp inn clk outp outn vdd vss
X0 lp ln xp vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Cw0 lp vss 1.5e-15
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
