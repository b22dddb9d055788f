* offset trim bank on rep: bits 0 to 6 of 1 to 64 units from t to q[k],
* five units from t to vss, c_s of one unit from rep to t, three fine units
* from rep to vss, the reset nfet of t, and 62 dummies, 58 in the ring and
* 4 in the array; all units 2 um by 2 um
.subckt trim_bank q[6] q[5] q[4] q[3] q[2] q[1] q[0] rep rst vcm vss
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
xb6_1 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_2 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_3 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_4 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_5 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_6 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_7 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_8 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_9 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_10 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_11 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_12 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_13 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_14 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_15 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_16 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_17 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_18 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_19 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_20 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_21 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_22 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_23 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_24 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_25 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_26 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_27 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_28 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_29 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_30 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_31 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_32 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_33 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_34 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_35 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_36 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_37 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_38 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_39 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_40 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_41 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_42 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_43 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_44 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_45 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_46 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_47 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_48 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_49 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_50 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_51 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_52 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_53 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_54 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_55 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_56 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_57 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_58 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_59 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_60 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_61 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_62 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_63 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xb6_64 t q[6] sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg1 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg2 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg3 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg4 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xg5 t vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xs1 rep t sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xf1 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xf2 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xf3 rep vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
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
.ends
