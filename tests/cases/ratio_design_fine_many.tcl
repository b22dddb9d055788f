set ladder(a) 4
set ladder(b) 12
set ladder(term) 5
set ladder(pairs) 1
set ladder(unit_w) 4
set ladder(unit_l) 4
set ladder(rep) 12
set ladder(tuned) {0 {11 {3.0 3.0} {3.0 3.0}}}
