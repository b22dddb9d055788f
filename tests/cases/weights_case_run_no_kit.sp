* deck of the drawn case without the kit parameters
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.control
op
.endc
.param MC_PR_SWITCH=0
.end
