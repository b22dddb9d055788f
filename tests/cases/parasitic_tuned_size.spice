* test case for tests/parasitic.test, a 2 b 3 term 2
.subckt cxc_ladder p[10] p[9] p[8] p[7] p[6] p[5] p[4] p[3] p[2] p[1] p[0]
+ top rep rst vcm vss
X1 n0 n1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X2 n0 n1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X3 n0 n1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X4 n0 p[0] sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X5 n0 p[0] sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X6 n0 rst vcm vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X7 n1 n2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X8 n1 n2 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X9 n1 n2 sky130_fd_pr__cap_mim_m3_1 l=2.4 w=2.4
X10 n1 p[1] sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X11 n1 p[1] sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X12 n1 rst vcm vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X13 n2 n3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X14 n2 n3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X15 n2 n3 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X16 n2 p[2] sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X17 n2 p[2] sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X18 n2 rst vcm vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X19 n3 n4 sky130_fd_pr__cap_mim_m3_1 l=4 w=4 m=2
X20 n3 n4 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X21 n3 p[3] sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X22 n3 p[3] sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X23 n3 rst vcm vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X24 n4 n5 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X25 n4 n5 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X26 n4 n5 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X27 n4 p[4] sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X28 n4 p[4] sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X29 n4 rst vcm vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X30 n5 n6 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X31 n5 n6 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X32 n5 n6 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X33 n5 p[5] sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X34 n5 p[5] sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X35 n5 rst vcm vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X36 n6 n7 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X37 n6 n7 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X38 n6 n7 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X39 n6 p[6] sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X40 n6 p[6] sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X41 n6 rst vcm vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X42 n7 n8 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X43 n7 n8 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X44 n7 n8 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X45 n7 p[7] sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X46 n7 p[7] sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X47 n7 rst vcm vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X48 n8 n9 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X49 n8 n9 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X50 n8 n9 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X51 n8 p[8] sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X52 n8 p[8] sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X53 n8 rst vcm vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X54 n9 top sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X55 n9 top sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X56 n9 top sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X57 n9 p[9] sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X58 n9 p[9] sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X59 n9 rst vcm vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X60 top p[10] sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X61 top p[10] sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X62 top rst vcm vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X63 vss n0 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X64 vss n0 sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X65 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X66 rep vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw1 n0 n1 6.06e-15
Cw2 n0 p[0] 2.98e-15
Cw3 n1 p[0] 3.96e-16
Cw4 n0 vss 1e-14
Cw5 n0 rst 0.05f
Cw6 n0 vcm 0.2f
Cw7 n1 n2 5.94e-15
Cw8 n1 p[1] 3e-15
Cw9 n2 p[1] 4e-16
Cw10 n1 vss 1.1e-14
Cw11 n1 rst 0.05f
Cw12 n1 vcm 0.2f
Cw13 n2 n3 6e-15
Cw14 n2 p[2] 3e-15
Cw15 n3 p[2] 4e-16
Cw16 n2 vss 1.2e-14
Cw17 n2 rst 0.05f
Cw18 n2 vcm 0.2f
Cw19 n3 n4
* split card
+ 6e-15
Cw20 n3 p[3] 3e-15
Cw21 n4 p[3] 4e-16
Cw22 n3 vss 1.3e-14
Cw23 n3 rst 0.05f
Cw24 n3 vcm 0.2f
Cw25 n4 n5 6e-15
Cw26 n4 p[4] 3e-15
Cw27 n5 p[4] 4e-16
Cw28 vss n4 14f
Cw29 n4 rst 0.05f
Cw30 n4 vcm 0.2f
Cw31 n5 n6 6e-15
Cw32 p[5] n5 3f
Cw33 n6 p[5] 4e-16
Cw34 n5 vss 1.5e-14
Cw35 n5 rst 0.05f
Cw36 n5 vcm 0.2f
Cw37 n6 n7 0.006p
Cw38 n6 p[6] 3e-15
Cw39 n7 p[6] 4e-16
Cw40 n6 vss 1.6e-14
Cw41 n6 rst 0.05f
Cw42 n6 vcm 0.2f
Cw43 n7 n8 6e-15
Cw44 n7 p[7] 3e-15
Cw45 n8 p[7] 4e-16
Cw46 n7 vss 1.7e-14
Cw47 n7 rst 0.05f
Cw48 n7 vcm 0.2f
Cw49 n8 n9 6e-15
Cw50 n8 p[8] 3e-15
Cw51 n9 p[8] 4e-16
Cw52 n8 vss 1.8e-14
Cw53 n8 rst 0.05f
Cw54 n8 vcm 0.2f
Cw55 n9 top 6e-15
Cw56 n9 p[9] 3e-15
Cw57 top p[9] 4.04e-16
Cw58 n9 vss 1.9e-14
Cw59 n9 rst 0.05f
Cw60 n9 vcm 0.2f
Cw61 top p[10] 3.02e-15
Cw62 top vss 2e-14
Cw63 top rst 0.05f
Cw64 top vcm 0.2f
Cw65 top rep 0.3f
Cw66 p[0] p[1] 1.5f
Cw67 p[0] vss 16f
Cw68 p[1] p[2] 1.5f
Cw69 p[1] vss 16f
Cw70 p[2] p[3] 1.5f
Cw71 p[2] vss 16f
Cw72 p[3] p[4] 1.5f
Cw73 p[3] vss 16f
Cw74 p[4] p[5] 1.5f
Cw75 p[4] vss 16f
Cw76 p[5] p[6] 1.5f
Cw77 p[5] vss 16f
Cw78 p[6] p[7] 1.5f
Cw79 p[6] vss 16f
Cw80 p[7] p[8] 1.5f
Cw81 p[7] vss 16f
Cw82 p[8] p[9] 1.5f
Cw83 p[8] vss 16f
Cw84 p[9] p[10] 1.5f
Cw85 p[9] vss 16f
Cw86 rst vcm 7.5f
.ends cxc_ladder
