# unit counts of the ladder, read by the layout scripts and design/ratio.tcl
set ladder(a) 4
set ladder(b) 11
set ladder(term) 5
set ladder(pairs) 0
set ladder(rep) 9
set ladder(unit_w) 4
set ladder(unit_l) 4
