# test case: a replica wider than the xc columns
set ladder(a) 5
set ladder(b) 14
set ladder(term) 7
set ladder(pairs) 0
set ladder(rep) 15
set ladder(unit_w) 4
set ladder(unit_l) 4
