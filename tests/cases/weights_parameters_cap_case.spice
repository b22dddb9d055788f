* kit-form MIM parameters of the drawn case: 2 fF/um2 and 0.15 um at corner_factor 1
.param sw_cap_mim_ca = {1.8e-15+corner_factor*2e-16} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)
.param sw_cap_mim_dw = {1e-07+corner_factor*5e-08} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,2.4e-08,1)
