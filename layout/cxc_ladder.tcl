# the ladder: dummy ring, termination row, links b0 to b9 and the top row
# with node 10 and the replica units, all on one met1 shield
#
# the replica units sit in the top row where the links have their xc, with
# top plates up to a band of their own along the ring's upper row.  The
# bottom plates of the first loaded units join a bus and a lane out to rb,
# which cxdac ties to vss through an nfet, so that rep answers a kick as
# top does through the bit switches.

namespace eval cxc_ladder {
    variable loaded 8
}

proc cxc_ladder::main {} {
    set a [iwacx::design a]
    set b [iwacx::design b]
    set term [iwacx::design term]
    set rep [iwacx::design rep]
    set loaded $cxc_ladder::loaded
    set cols [expr {$a + $b}]
    if {$term > $cols || $rep > $b} {
        error "termination ($term) must fit $cols units and the replica ($rep) $b units"
    }
    if {$loaded < 1 || $loaded > $rep || $loaded >= $b} {
        error "loaded replica units ($loaded) must be 1 to $rep, with a tie column after them"
    }
    set pitch_y $iwacx::pitch_y

    # rows
    dummy_ring::draw dummy_ring $cols 12
    cxc_link::draw cxc_term [concat [lrepeat $term {down tie}] [lrepeat [expr {$cols - $term}] {tie tie}]] \
        band_up 1
    cxc_link::draw cxc_link [cxc_link::shunt_columns $a $b] device 1 next 1
    set tuned [iwacx::design tuned]
    dict for {k value} $tuned {
        cxc_link::draw cxc_link_$k [cxc_link::tuned_columns $a $b $value] device 1 next 1
    }
    cxc_link::draw cxc_top [concat [lrepeat $loaded {up bus}] [lrepeat [expr {$rep - $loaded}] {up tie}] \
                                [lrepeat [expr {$b - $rep}] {tie tie}] [lrepeat $a {down bus}]] \
        device 1 above 1 lane 1

    iwacx::new_cell cxc_ladder
    iwacx::place dummy_ring ring 0 0
    iwacx::place cxc_term term 0 $pitch_y
    for {set k 0} {$k < 10} {incr k} {
        set row [expr {[dict exists $tuned $k] ? "cxc_link_$k" : "cxc_link"}]
        iwacx::place $row link_$k 0 [expr {($k + 2) * $pitch_y}]
    }
    iwacx::place cxc_top link_10 0 [expr {12 * $pitch_y}]

    # ports
    set right [cxc_link::right_edge $cols]
    for {set k 0} {$k <= 10} {incr k} {
        set y [expr {($k + 2) * $pitch_y + $cap_unit::cy + 0.75}]
        iwacx::pin p\[$k\] metal2 [expr {$right - 0.5}] $y $right [expr {$y + 0.5}]
    }
    set y [expr {12 * $pitch_y}]
    iwacx::pin top metal4 5.5 [expr {$y + 0.1}] 6.0 [expr {$y + 0.6}]
    lassign [cxc_link::lane_y] y1 y2
    set y [expr {12 * $pitch_y}]
    iwacx::pin rb metal2 [expr {$right - 0.5}] [expr {$y + $y1}] $right [expr {$y + $y2}]
    set y [expr {13 * $pitch_y}]
    iwacx::pin rep metal4 5.5 [expr {$y + 0.1}] 6.0 [expr {$y + 0.6}]
    set y [expr {2 * $pitch_y}]
    iwacx::pin vcm metal2 0.3 $y 0.9 [expr {$y + 0.5}]
    iwacx::pin rst metal2 1.3 $y 1.9 [expr {$y + 0.5}]
    iwacx::pin vss metal1 [expr {$cxc_link::x0 - 1.0}] 3.0 [expr {$cxc_link::x0 - 0.5}] 3.5
}
