# a ring of dummy units, both plates on the met1 shield, around an array of
# cols by rows units whose lower left corner is at (x0, pitch_y)

namespace eval dummy_ring {}

proc dummy_ring::draw {name cols rows} {
    set x0 $cxc_link::x0
    set pitch_x $iwacx::pitch_x
    set pitch_y $iwacx::pitch_y
    set left [expr {$x0 - $pitch_x}]
    set right [expr {$x0 + ($cols + 1) * $pitch_x}]
    set top [expr {($rows + 2) * $pitch_y}]

    set edge [cap_xunit::draw dummy_row_$cols [lrepeat [expr {$cols + 2}] {tie tie}]]
    set single [cap_xunit::draw dummy_one [list {tie tie}]]

    iwacx::new_cell $name
    iwacx::place $edge bottom $left 0
    iwacx::place $edge top $left [expr {($rows + 1) * $pitch_y}]
    for {set row 1} {$row <= $rows} {incr row} {
        iwacx::place $single left_$row $left [expr {$row * $pitch_y}]
        iwacx::place $single right_$row [expr {$x0 + $cols * $pitch_x}] [expr {$row * $pitch_y}]
    }

    iwacx::rect metal1 $left 0 $right $pitch_y
    iwacx::rect metal1 $left [expr {$top - $pitch_y}] $right $top
    iwacx::rect metal1 $left 0 $x0 $top
    iwacx::rect metal1 [expr {$right - $pitch_x}] 0 $right $top
    return $name
}

proc dummy_ring::main {} {
    set cols [expr {[iwacx::design a] + [iwacx::design b]}]
    draw dummy_ring $cols 12
    load dummy_ring
    iwacx::pin vss metal1 [expr {$cxc_link::x0 - 1.0}] 3.0 [expr {$cxc_link::x0 - 0.5}] 3.5
}
