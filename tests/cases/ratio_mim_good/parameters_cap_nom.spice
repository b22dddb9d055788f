* 1 fF/um2 and dw of 1 um give 25 fF for a 4 um unit
.param sw_cap_mim_ca = {1e-15+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)
.param sw_cap_mim_dw = {5e-07+corner_factor*5e-07} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)
