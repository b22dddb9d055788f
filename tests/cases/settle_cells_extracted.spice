* test case: wiring on the b10 plate as an extracted ladder and an
* extracted cxdac give it; only capacitors on p[10] in cxc_ladder and on
* p10 in cxdac count
.subckt cxc_ladder p[10] p[9] p[8] p[7] p[6] p[5] p[4] p[3] p[2] p[1] p[0] top rep rst vcm vss
X73 top p[10] sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw61 p[10] p[9] 1.56332e-15
Cw62 p[10] top 1.11264e-14
Cw63 p[10] vss 1.83555e-14
Cw64 p[9] vss 1.63094e-14
Cw90 top vss 3.59353e-14
.ends cxc_ladder
.subckt bp_switch in p vref vdd vss
C1 p vss 5f
.ends bp_switch
.subckt cxdac b[10] top vref vdd vss
xladder p10 top vss cxc_ladder
C1 p10 vss 2f
C2 top p10
+ 0.5f
C3 p9 vss 7f
.ends cxdac
