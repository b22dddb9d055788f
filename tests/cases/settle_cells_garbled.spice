* test case: a garbled capacitor on the plate
.subckt cxc_ladder p[10] top vss
Cw63 p[10] vss 1.8e-14x
.ends
