# unit counts of the ladder, read by the layout scripts and design/ratio.tcl
set ladder(a) 5
set ladder(b) 14
set ladder(term) 3
set ladder(pairs) 0
set ladder(rep) 11
set ladder(unit_w) 4
set ladder(unit_l) 4

# rows whose series xc (node k to k + 1) is retuned toward a lower ratio:
# whole units, then fine units {w l} in um; the rest of the row is dummies
set ladder(tuned) {
    0 {9 {2.84 2.84} {2.84 2.84}}
    1 {11 {3.05 3.05} {3.05 3.05}}
    2 {12 {3.28 3.28} {3.28 3.28}}
}
