* deck of the drawn case as a Monte Carlo sample
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=1
.param corner_factor=1
.include weights_parameters_cap_case.spice
.control
op
.endc
.end
