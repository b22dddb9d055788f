# unit counts of the ladder, read by the layout scripts and design/ratio.tcl
set ladder(a) 5
set ladder(b) 14
set ladder(term) 7
set ladder(pairs) 0
set ladder(rep) 11
set ladder(unit_w) 4
set ladder(unit_l) 4
