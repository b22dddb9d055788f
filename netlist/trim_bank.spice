* offset trim bank on rep: bits 0 to 5 of 1 to 32 units from t to q[k],
* 66 units from t to vss, c_s of one unit from t to rep, two fine units
* from rep to vss, the reset nfet of t, and 66 dummies, 58 in the ring and
* 8 in the array; all units 2 um by 2 um
.subckt trim_bank q[5] q[4] q[3] q[2] q[1] q[0] rep rst vcm vss
xb0_1 t q[0] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb1_1 t q[1] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb1_2 t q[1] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb2_1 t q[2] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb2_2 t q[2] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb2_3 t q[2] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb2_4 t q[2] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb3_1 t q[3] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb3_2 t q[3] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb3_3 t q[3] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb3_4 t q[3] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb3_5 t q[3] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb3_6 t q[3] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb3_7 t q[3] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb3_8 t q[3] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb4_1 t q[4] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb4_2 t q[4] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb4_3 t q[4] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb4_4 t q[4] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb4_5 t q[4] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb4_6 t q[4] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb4_7 t q[4] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb4_8 t q[4] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb4_9 t q[4] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb4_10 t q[4] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb4_11 t q[4] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb4_12 t q[4] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb4_13 t q[4] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb4_14 t q[4] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb4_15 t q[4] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb4_16 t q[4] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_1 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_2 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_3 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_4 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_5 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_6 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_7 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_8 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_9 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_10 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_11 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_12 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_13 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_14 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_15 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_16 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_17 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_18 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_19 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_20 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_21 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_22 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_23 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_24 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_25 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_26 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_27 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_28 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_29 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_30 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_31 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb5_32 t q[5] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg1 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg2 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg3 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg4 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg5 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg6 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg7 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg8 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg9 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg10 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg11 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg12 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg13 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg14 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg15 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg16 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg17 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg18 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg19 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg20 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg21 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg22 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg23 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg24 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg25 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg26 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg27 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg28 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg29 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg30 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg31 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg32 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg33 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg34 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg35 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg36 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg37 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg38 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg39 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg40 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg41 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg42 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg43 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg44 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg45 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg46 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg47 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg48 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg49 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg50 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg51 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg52 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg53 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg54 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg55 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg56 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg57 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg58 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg59 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg60 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg61 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg62 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg63 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg64 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg65 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg66 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs1 t rep sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xf1 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xf2 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xm1 t rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
xd1 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd2 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd3 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd4 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd5 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd6 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd7 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd8 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd9 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd10 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd11 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd12 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd13 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd14 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd15 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd16 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd17 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd18 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd19 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd20 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd21 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd22 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd23 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd24 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd25 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd26 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd27 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd28 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd29 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd30 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd31 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd32 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd33 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd34 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd35 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd36 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd37 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd38 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd39 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd40 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd41 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd42 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd43 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd44 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd45 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd46 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd47 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd48 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd49 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd50 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd51 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd52 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd53 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd54 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd55 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd56 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd57 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd58 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd59 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd60 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd61 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd62 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd63 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd64 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd65 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xd66 vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends
