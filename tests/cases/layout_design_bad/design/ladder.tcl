# test case: a count that is not a number
set ladder(a) five
set ladder(b) 14
set ladder(term) 7
set ladder(pairs) 0
set ladder(rep) 13
set ladder(unit_w) 4
set ladder(unit_l) 4
