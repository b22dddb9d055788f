set ladder(a) 2
set ladder(b) 3
set ladder(term) 2
set ladder(pairs) 0
set ladder(rep) 1
set ladder(unit_w) 4
set ladder(unit_l) 4

# link 1: two units and a fine unit
set ladder(tuned) {1 {2 {2.5 2.5}}}
