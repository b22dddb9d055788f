set ladder(a) 2
set ladder(b) 3
set ladder(term) 2
set ladder(pairs) 0
set ladder(rep) 1
set ladder(unit_w) 4
set ladder(unit_l) 4
