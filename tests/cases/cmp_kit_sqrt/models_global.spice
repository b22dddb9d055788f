* test case: the matching constants in the kit's form, the lvt device
* first so that only the exact name is read
.param
+ sw_mm_tox_lv = {3.443e-03*sw_tox_lv_nom} ;  gate oxide
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.0e-03 ;  Nmos LowVt VT
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 4.0e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 6.0e-03 ;  Pmos VT
