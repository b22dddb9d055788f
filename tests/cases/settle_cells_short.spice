* test case: a capacitor line with no value
.subckt cxc_ladder p[10] top vss
Cw63 p[10] vss
.ends
