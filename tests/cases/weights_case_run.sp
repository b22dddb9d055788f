* deck of the drawn case, in the form sign-off writes
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.include weights_parameters_cap_case.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.control
op
.endc
.param MC_PR_SWITCH=0
.end
