# the offset trim bank on rep: seven binary groups, two ground units and
# c_s on one floating node t, the fine units from rep to vss, a ring of
# dummies and the reset device of t
#
# inner slots fill row by row from the lower left, the binary groups from
# q[0] up to q[6], then the ground units. a group that would be the third q
# net of a row starts the next row, so that each q net owns one span of
# height at the left edge, where a vertical joins its lanes, and the spans
# rise with the bit as the rows of the trim switches do. c_s and then the
# fine units take the upper left slots, next to the rep port.
# each row has up to three met2 lanes under the plates: lane1 for vss and
# lane0 and lane2 for the first and second q net of the row. t runs on met4
# bands in the row gaps to a spine in the last column gap, and down the
# spine to the reset device below the ring. c_s has its top plate on rep
# and its bottom plate on t, so that the switched plates of the row below
# face t and not rep.

namespace eval trim_bank {
    variable cols 7
    variable bits 7
    variable rows 20
    variable ground 5
    variable fine 3
    variable base 4.6
    variable shield_y 4.3
    variable device_x 38.9
    variable device_y 2.05
    variable landing_y 2.25
    variable q_lanes {}
}

# nets of the inner slots, row by row from the lower left
proc trim_bank::slots {ground fine} {
    variable cols
    variable bits
    variable rows
    set total [expr {$cols * $rows}]
    set first [expr {($rows - 1) * $cols}]
    set upper [concat rep [lrepeat $fine fine]]
    set nets {}
    for {set k 0} {$k < $bits} {incr k} {
        lappend nets {*}[lrepeat [expr {1 << $k}] q\[$k\]]
    }
    lappend nets {*}[lrepeat $ground vss]

    set order {}
    set previous ""
    foreach net $nets {
        # a third q net in the row starts the next row
        set column [expr {[llength $order] % $cols}]
        if {$net ne $previous && [string match q* $net] && $column > 0} {
            set row [lrange $order end-[expr {$column - 1}] end]
            if {[llength [lsort -unique $row]] >= 2} {
                lappend order {*}[lrepeat [expr {$cols - $column}] dummy]
            }
        }
        if {[llength $order] == $first} {
            lappend order {*}$upper
        }
        lappend order $net
        set previous $net
    }
    if {[llength $order] > $total} {
        error "trim_bank: [llength $order] slots do not fit $total"
    }
    while {[llength $order] < $total} {
        lappend order {*}[expr {[llength $order] == $first ? $upper : "dummy"}]
    }
    return $order
}

# {top bottom} flavour of each slot of one row, and the lane of each q net
proc trim_bank::row_flavours {nets} {
    set lanes {}
    foreach net $nets {
        if {[string match q* $net] && ![dict exists $lanes $net]} {
            if {[dict size $lanes] == 2} {
                error "trim_bank: more than two q nets in the row $nets"
            }
            dict set lanes $net [expr {[dict size $lanes] == 0 ? "lane0" : "lane2"}]
        }
    }
    set flavours {}
    foreach net $nets {
        switch -glob $net {
            q* {lappend flavours [list down [dict get $lanes $net]]}
            vss {lappend flavours {down lane1}}
            rep {lappend flavours {up down}}
            fine {lappend flavours {up tie}}
            dummy {lappend flavours {tie tie}}
        }
    }
    return [list $flavours $lanes]
}

# nfet_01v8_lvt with its centre at (x, y): source down to the vcm line,
# gate up to the rst line, drain right to the via stack at (landing_x,
# landing_y), guard ring to the shield
proc trim_bank::reset_device {x y landing_x landing_y} {
    variable shield_y
    box [expr {$x - 0.89}]um [expr {$y - 1.63}]um [expr {$x - 0.89}]um [expr {$y - 1.63}]um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt reset w 2 l 0.35 nf 1 guard 1 topc 1 botc 0 full_metal 1
    select clear

    # source to vcm
    iwacx::rect metal1 [expr {$x - 0.435}] 0.55 [expr {$x - 0.205}] $y
    iwacx::via via1 [expr {$x - 0.32}] 0.55
    iwacx::rect metal2 0 0.3 [expr {$x - 0.07}] 0.8

    # gate to rst
    iwacx::rect metal1 [expr {$x - 0.155}] [expr {$y + 1.1}] [expr {$x + 0.155}] 3.6
    iwacx::via via1 $x 3.75
    iwacx::rect metal2 0 3.5 [expr {$x + 0.25}] 4.0

    # drain to t
    iwacx::rect metal1 [expr {$x + 0.205}] [expr {$landing_y - 0.15}] $landing_x [expr {$landing_y + 0.15}]
    iwacx::stack $landing_x $landing_y 1 4

    # guard ring to the shield
    set ring_x [expr {$x - 0.89}]
    iwacx::rect viali [expr {$ring_x - 0.085}] [expr {$y - 0.085}] [expr {$ring_x + 0.085}] [expr {$y + 0.085}]
    iwacx::rect metal1 [expr {$ring_x - 0.115}] [expr {$y - 0.15}] [expr {$ring_x + 0.115}] $shield_y

    # li from the ring under the drain route and the foot of the spine
    iwacx::rect locali [expr {$x + 0.89}] [expr {$landing_y - 0.4}] [expr {$landing_x + 0.55}] [expr {$landing_y + 0.65}]
}

proc trim_bank::main {} {
    variable cols
    variable rows
    variable ground
    variable fine
    variable base
    variable shield_y
    variable device_x
    variable device_y
    variable landing_y
    set pitch_x $cap_small::pitch_x
    set pitch_y $cap_small::pitch_y
    set band_h $cap_small::band_h
    set via_x [expr {$cap_small::cx + $cap_small::via_x}]
    set width [expr {($cols + 2) * $pitch_x}]
    set top [expr {$base + ($rows + 2) * $pitch_y}]

    # flavours first, since each new cell is drawn on its own
    set slots [slots $ground $fine]
    set ring [cap_small::draw tie tie]
    set grid {}
    set row_lanes {}
    for {set row 0} {$row < $rows} {incr row} {
        lassign [row_flavours [lrange $slots [expr {$row * $cols}] [expr {($row + 1) * $cols - 1}]]] \
            flavours lanes
        set cells {}
        foreach flavour $flavours {
            lappend cells [cap_small::draw {*}$flavour]
        }
        lappend grid $cells
        lappend row_lanes $lanes
    }

    iwacx::new_cell trim_bank

    # dummy ring
    for {set col 0} {$col < $cols + 2} {incr col} {
        set x [expr {$col * $pitch_x}]
        iwacx::place $ring ring_bottom_$col $x $base
        iwacx::place $ring ring_top_$col $x [expr {$base + ($rows + 1) * $pitch_y}]
    }
    for {set row 1} {$row <= $rows} {incr row} {
        set y [expr {$base + $row * $pitch_y}]
        iwacx::place $ring ring_left_$row 0 $y
        iwacx::place $ring ring_right_$row [expr {($cols + 1) * $pitch_x}] $y
    }

    # inner units and their lanes
    set spans {}
    for {set row 1} {$row <= $rows} {incr row} {
        set y [expr {$base + $row * $pitch_y}]
        set nets [lrange $slots [expr {($row - 1) * $cols}] [expr {$row * $cols - 1}]]
        set col 1
        foreach cell [lindex $grid $row-1] {
            iwacx::place $cell u${row}_$col [expr {$col * $pitch_x}] $y
            incr col
        }
        dict for {net lane} [lindex $row_lanes $row-1] {
            set last [lsearch -exact -all $nets $net]
            set x [expr {([lindex $last end] + 1) * $pitch_x + $via_x + 0.25}]
            set lane_y [expr {$y + [cap_small::lane_y $lane]}]
            iwacx::rect metal2 0 [expr {$lane_y - 0.25}] $x [expr {$lane_y + 0.25}]
            dict lappend spans $net $lane_y
        }
        if {"vss" in $nets} {
            set lane_y [expr {$y + [cap_small::lane_y lane1]}]
            iwacx::rect metal2 [expr {$via_x - 0.25}] [expr {$lane_y - 0.25}] \
                [expr {($cols + 1) * $pitch_x + $via_x + 0.25}] [expr {$lane_y + 0.25}]
        }
    }

    # q verticals and ports at the left edge
    set trim_bank::q_lanes $spans
    dict for {net ys} $spans {
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        iwacx::rect metal2 0 [expr {$low - 0.25}] 0.5 [expr {$high + 0.25}]
        iwacx::pin $net metal2 0 [expr {$low - 0.25}] 0.5 [expr {$low + 0.25}]
    }

    # t: bands in the row gaps, spine in the last column gap, down to the device
    set edge [expr {($cols + 1) * $pitch_x}]
    set spine_left [expr {$edge - 0.25}]
    set spine_right [expr {$edge + 0.6}]
    set landing_x [expr {$edge + 0.175}]
    for {set row 1} {$row <= $rows} {incr row} {
        set y [expr {$base + $row * $pitch_y}]
        iwacx::rect metal4 $pitch_x $y $spine_right [expr {$y + $band_h}]
    }
    reset_device $device_x $device_y $landing_x $landing_y
    iwacx::rect metal4 $spine_left [expr {$landing_y - 0.3}] $spine_right \
        [expr {$base + $rows * $pitch_y + $band_h}]

    # rep: the strip of c_s and the straps of the fine units up to a route
    # in the gap under the top ring row
    set y [expr {$base + ($rows + 1) * $pitch_y}]
    set end [expr {max($pitch_x + $cap_small::cx + 1.91, ($fine + 1) * $pitch_x + $cap_small::cx - 0.2)}]
    iwacx::rect metal4 0 $y $end [expr {$y + $band_h}]
    iwacx::pin rep metal4 0 $y 0.5 [expr {$y + $band_h}]

    # shield under the array and the spine
    iwacx::rect metal1 0 $shield_y $width $top
    iwacx::rect metal1 $spine_left [expr {$landing_y + 0.55}] $spine_right $shield_y

    iwacx::pin vcm metal2 0 0.3 0.5 0.8
    iwacx::pin rst metal2 0 3.5 0.5 4.0
    iwacx::pin vss metal1 0 $shield_y 0.5 [expr {$shield_y + 0.25}]
}
