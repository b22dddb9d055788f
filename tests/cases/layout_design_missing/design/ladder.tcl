# test case: the replica count is missing
set ladder(a) 5
set ladder(b) 14
set ladder(term) 7
set ladder(pairs) 0
set ladder(unit_w) 4
set ladder(unit_l) 4
