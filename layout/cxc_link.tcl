# one row of the ladder: reset device, node band, units, p bus and shield
#
# x runs from the device column (0 to 6.0) over the left dummy column to the
# array at x0 and on over the right dummy column, as the ladder places it.
# the node is the met4 band along the row's lower edge; the reset nfet's
# drain reaches it through a via stack at (4.85, 2.35).

namespace eval cxc_link {
    variable device_w 6.0
    variable x0 [expr {6.0 + $iwacx::pitch_x}]
    variable shield_x 5.5
    variable landing_x 4.85
    variable landing_y 2.35
}

proc cxc_link::right_edge {count} {
    variable x0
    return [expr {$x0 + ($count + 1) * $iwacx::pitch_x}]
}

# nfet_01v8_lvt, drain to the band, source to the vcm line, gate to the rst
# line, li guard ring tied to the shield
proc cxc_link::reset_device {name {y 0}} {
    variable landing_x
    variable shield_x
    set cx 3.29
    set cy [expr {$y + 2.85}]
    set landing_y [expr {$y + $cxc_link::landing_y}]

    # the generator puts the lower left corner of its bounding box at the box
    box [expr {$cx - 0.89}]um [expr {$cy - 1.63}]um [expr {$cx - 0.89}]um [expr {$cy - 1.63}]um
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt $name w 2 l 0.35 nf 1 guard 1 topc 1 botc 0 full_metal 1
    select clear

    # vcm and rst lines
    iwacx::rect metal2 0.3 $y 0.9 [expr {$y + $iwacx::pitch_y}]
    iwacx::rect metal2 1.3 $y 1.9 [expr {$y + $iwacx::pitch_y}]

    # source down and over to vcm
    iwacx::rect metal1 [expr {$cx - 0.435}] [expr {$y + 0.8}] [expr {$cx - 0.205}] $cy
    iwacx::rect metal1 0.35 [expr {$y + 0.8}] [expr {$cx - 0.205}] [expr {$y + 1.1}]
    iwacx::via via1 0.6 [expr {$y + 0.95}]

    # gate up and over to rst
    iwacx::rect metal1 [expr {$cx - 0.155}] [expr {$cy + 1.1}] [expr {$cx + 0.155}] [expr {$y + 5.0}]
    iwacx::rect metal1 1.35 [expr {$y + 4.7}] [expr {$cx + 0.155}] [expr {$y + 5.0}]
    iwacx::via via1 1.6 [expr {$y + 4.85}]

    # drain to the band
    iwacx::rect metal1 [expr {$cx + 0.205}] [expr {$landing_y - 0.15}] $landing_x [expr {$landing_y + 0.15}]
    iwacx::stack $landing_x $landing_y 1 4
    iwacx::rect metal4 [expr {$landing_x - 0.25}] $y [expr {$landing_x + 0.25}] $landing_y

    # guard ring to the shield
    set ring_x [expr {$cx + 0.89}]
    set tie_y [expr {$cy + 0.4}]
    iwacx::rect viali [expr {$ring_x - 0.085}] [expr {$tie_y - 0.085}] [expr {$ring_x + 0.085}] [expr {$tie_y + 0.085}]
    iwacx::rect metal1 [expr {$ring_x - 0.115}] [expr {$tie_y - 0.15}] [expr {$shield_x + 0.5}] [expr {$tie_y + 0.15}]

    # li from the ring under the drain route, the via stack and the band's
    # drop, where the met1 shield can't go
    iwacx::rect locali $ring_x $y [expr {$shield_x + 0.1}] [expr {$landing_y + 0.35}]
}

# columns: {top bottom} per array column, as cap_unit::draw takes them
# options: device (reset nfet and band), next (strap for the strips going up),
# above (a second reset nfet and band one row up, for top plates going up),
# band_up (band run left and up the device column to the next row's landing),
# lane (met2 lane from the first run of bus columns to the right edge, low in
# the row, clear of the p bus)
proc cxc_link::draw {name columns args} {
    variable x0
    variable shield_x
    variable landing_x
    set options [dict merge {device 0 next 0 above 0 band_up 0 lane 0} $args]
    set count [llength $columns]
    set right [right_edge $count]

    cap_xunit::draw ${name}_units $columns
    iwacx::new_cell $name
    iwacx::place ${name}_units units $x0 0

    set last_down -1
    set last_up -1
    set last_top_up -1
    set last_bus -1
    set index 0
    foreach column $columns {
        lassign $column top bottom
        if {$top in {down both}} {
            set last_down $index
        }
        if {$top eq "up"} {
            set last_top_up $index
        }
        if {$bottom eq "up"} {
            set last_up $index
        }
        if {$bottom eq "bus"} {
            set last_bus $index
        }
        incr index
    }
    set band_end [expr {$x0 + ($last_down + 1) * $iwacx::pitch_x}]
    set pitch_y $iwacx::pitch_y
    set band_h $iwacx::band_h

    if {[dict get $options device]} {
        reset_device reset
        iwacx::rect metal4 [expr {$landing_x - 0.25}] 0 $band_end $band_h
    }
    if {[dict get $options above]} {
        reset_device reset_above $pitch_y
        iwacx::rect metal4 [expr {$landing_x - 0.25}] $pitch_y \
            [expr {$x0 + ($last_top_up + 1) * $iwacx::pitch_x}] [expr {$pitch_y + $band_h}]
    }
    if {[dict get $options band_up]} {
        iwacx::rect metal4 [expr {$landing_x - 0.25}] 0 $band_end $band_h
        iwacx::rect metal4 [expr {$landing_x - 0.25}] 0 [expr {$landing_x + 0.25}] [expr {$pitch_y + $band_h}]
    }

    # lane from the end of the first bus run down and on to the right edge
    if {[dict get $options lane]} {
        set run_end [lsearch -not -exact -index 1 $columns bus]
        if {$run_end <= 0} {
            error "$name: a lane needs bus columns at the left of the row"
        }
        set x [expr {$x0 + $run_end * $iwacx::pitch_x}]
        lassign [lane_y] lane_y1 lane_y2
        iwacx::rect metal2 [expr {$x - 0.5}] $lane_y1 $x [expr {$cap_unit::cy + 1.25}]
        iwacx::rect metal2 [expr {$x - 0.5}] $lane_y1 $right $lane_y2
    }

    # p bus on to the right edge, under the right dummy column
    if {$last_bus >= 0} {
        set bus_y [expr {$cap_unit::cy + 0.75}]
        iwacx::rect metal2 [expr {$x0 + ($last_bus + 1) * $iwacx::pitch_x}] $bus_y $right [expr {$bus_y + 0.5}]
    }

    if {[dict get $options next] && $last_up >= 0} {
        iwacx::rect metal4 $x0 $iwacx::pitch_y [expr {$x0 + ($last_up + 1) * $iwacx::pitch_x}] \
            [expr {$iwacx::pitch_y + $iwacx::band_h}]
    }

    set shield_top [expr {[dict get $options above] ? 2 * $pitch_y : $pitch_y}]
    set shield_left [expr {[dict get $options band_up] ? $landing_x - 0.55 : $shield_x}]
    iwacx::rect metal1 $shield_left 0 $right $shield_top
    return $name
}

# lower and upper edge of the lane, between the row's band and the tie vias
proc cxc_link::lane_y {} {
    return {0.9 1.4}
}

proc cxc_link::shunt_columns {a b} {
    return [concat [lrepeat $b {down up}] [lrepeat $a {down bus}]]
}

# a retuned link: its whole series units, its fine units and dummies in the
# rest of the b columns, then the shunt
proc cxc_link::tuned_columns {a b tuned} {
    set whole [lindex $tuned 0]
    set fine [lrange $tuned 1 end]
    set columns [lrepeat $whole {down up}]
    foreach size $fine {
        lappend columns [list down up {*}$size]
    }
    set dummies [expr {$b - $whole - [llength $fine]}]
    return [concat $columns [lrepeat $dummies {tie tie}] [lrepeat $a {down bus}]]
}

# standalone link with the ladder's unit counts; the strap along the top edge
# stands in for the next row's band
proc cxc_link::main {} {
    variable landing_x
    variable shield_x
    set columns [shunt_columns [iwacx::design a] [iwacx::design b]]
    draw cxc_link $columns device 1 next 1
    load cxc_link
    set right [right_edge [llength $columns]]
    set bus_y [expr {$cap_unit::cy + 0.75}]
    iwacx::pin p metal2 [expr {$right - 0.5}] $bus_y $right [expr {$bus_y + 0.5}]
    iwacx::pin node metal4 5.5 0.1 6.0 0.6
    iwacx::pin next metal4 14.0 6.1 14.5 6.6
    iwacx::pin vcm metal2 0.3 0 0.9 0.5
    iwacx::pin rst metal2 1.3 0 1.9 0.5
    iwacx::pin vss metal1 [expr {$shield_x + 1.0}] 5.0 [expr {$shield_x + 1.5}] 5.5
}
