# test case: a termination wider than the array
set ladder(a) 5
set ladder(b) 14
set ladder(term) 20
set ladder(pairs) 0
set ladder(rep) 13
set ladder(unit_w) 4
set ladder(unit_l) 4
