# the dac block: the ladder at the origin, the bit column and the trim
# column inside one guard_n and one guard_p ring, the trim bank at the right
#
# the trim drivers abut the bit drivers at their vss rails, in rows offset
# by trim_y so that the input pins of the two columns stay apart; the trim
# switches are mirrored so that p faces the trim bank.  Inputs rise to met3
# tracks down to the bottom edge, and rst and rstb run on met4 over them.
# the replica's load nfet sits in the trim column above the trim gates.
# the trim switches have six pfet and two nfet fingers, because q[6] carries
# 64 units, three times the msb plate, and its plates move at every release.

namespace eval cxdac {
    variable gap 0.3
    variable ring_p 0.7
    variable ring_n 0.9
    variable trim_y 16.2
    variable track_pitch 0.7
    variable shield_y1 77.68
    variable shield_y2 77.98
    variable rep_y1 78.28
    variable rep_y2 78.8
    variable load_width 0.42
    variable load_fingers 3
    variable load_y 71.0
    variable held 15
}

proc cxdac::size {cell} {
    load $cell -silent
    select top cell
    set size [list [magic::i2u [box width]] [magic::i2u [box height]]]
    select clear
    return $size
}

proc cxdac::layer_box {cell layer} {
    load $cell -silent
    select top cell
    select clear
    select area $layer
    set values [lmap v [select bbox] {magic::i2u $v}]
    select clear
    return $values
}

# centre of a labelled pin of a built cell, {x y} in um
proc cxdac::pin_centre {cell name} {
    load $cell -silent
    select top cell
    findlabel $name
    select clear
    lassign [lmap v [box values] {magic::i2u $v}] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# lef directions and uses of the ports, which the gds does not keep
proc cxdac::directions {} {
    set ports {}
    for {set k 10} {$k >= 0} {incr k -1} {
        lappend ports b\[$k\] input signal
    }
    lappend ports rst input signal
    for {set k 6} {$k >= 0} {incr k -1} {
        lappend ports trim\[$k\] input signal
    }
    lappend ports top output analog rep output analog vcm input analog vref input analog
    lappend ports vdd inout power vss inout ground
    return $ports
}

proc cxdac::place_mirrored {cell inst x y} {
    iwacx::place $cell $inst $x $y
    select cell $inst
    sideways
    select clear
}

# via2 from a met2 pin up to a met3 jog at y and a met3 track at track_x
# that runs down to the bottom edge, where the port sits
proc cxdac::input {name x y track_x} {
    iwacx::via via2 $x $y
    iwacx::rect metal3 [expr {min($x, $track_x - 0.2)}] [expr {$y - 0.2}] \
        [expr {max($x, $track_x + 0.2)}] [expr {$y + 0.2}]
    iwacx::rect metal3 [expr {$track_x - 0.2}] 0 [expr {$track_x + 0.2}] [expr {$y + 0.2}]
    iwacx::pin $name metal3 [expr {$track_x - 0.2}] 0 [expr {$track_x + 0.2}] 0.5
}

proc cxdac::met4_line {x1 y1 x2 y2} {
    iwacx::rect metal4 [expr {min($x1, $x2) - 0.2}] [expr {min($y1, $y2) - 0.2}] \
        [expr {max($x1, $x2) + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

# the replica's load: an nfet from rb to vss centred at (x, y), always on,
# sources to vss_x on a band below, gates to the vdd line at vdd_x, drains
# up to the lane at lane_y2; returns the x of the drains' via
proc cxdac::replica_load {x y vss_x vdd_x lane_y2} {
    variable load_width
    variable load_fingers
    set half [expr {max(0.42, $load_width / 2.0)}]
    set n [iwacx::fet nfet replica_load $x $y $load_width $load_fingers bottom]
    set columns [dict get $n columns]
    set index 0
    foreach column $columns {
        iwacx::strap $column $y $half [expr {$index % 2 == 0 ? "bottom" : "top"}]
        incr index
    }
    set last_source [lindex $columns [expr {($load_fingers % 2 == 0) ? "end" : "end-1"}]]
    set last_drain [lindex $columns [expr {($load_fingers % 2 == 0) ? "end-1" : "end"}]]
    iwacx::band $vss_x $last_source $y $half bottom
    iwacx::band [lindex $columns 1] $last_drain $y $half top

    # drains up to the lane
    lassign [iwacx::band_y $y $half top] y1 y2
    set via_y [expr {($y1 + $y2) / 2.0}]
    iwacx::via via1 $last_drain $via_y
    iwacx::rect metal2 [expr {$last_drain - 0.25}] [expr {$via_y - 0.25}] [expr {$last_drain + 0.25}] $lane_y2

    # gates over to vdd
    set xe [expr {[dict get $n right] + 0.5}]
    set gate_y [iwacx::gate_bar [list $n] $y $half bottom $xe]
    iwacx::rect metal2 [expr {$xe - 0.25}] [expr {$gate_y - 0.25}] $vdd_x [expr {$gate_y + 0.25}]
    return $last_drain
}

proc cxdac::main {} {
    variable gap
    variable ring_p
    variable ring_n
    variable trim_y
    variable track_pitch
    variable shield_y1
    variable shield_y2
    variable rep_y1
    variable rep_y2
    variable load_y
    variable held
    set pitch_y $iwacx::pitch_y
    set rail $iwacx::rail_w
    set signal_y [iwacx::signal_y]

    # cells
    cxc_ladder::main
    trim_bank::main
    bp_switch::draw bp_switch 2 1 0.84
    bp_switch::draw bp_switch_trim 6 2 0.84
    drv_inv::draw drv_inv 0.84 0.42
    drv_nand2::draw drv_nand2 0.84 0.84
    drv_nor2::draw drv_nor2 1.68 0.42
    set q_lanes $trim_bank::q_lanes
    lassign [size bp_switch] switch_w
    lassign [size bp_switch_trim] trim_switch_w
    lassign [size drv_inv] inv_w
    lassign [size drv_nand2] gate_w
    lassign [size drv_nor2] nor_w
    if {$nor_w != $gate_w} {
        error "drv_nor2 ($nor_w um) and drv_nand2 ($gate_w um) must be equally wide"
    }
    set switch_well [lindex [layer_box bp_switch nwell] 0]
    set inv_well [lindex [layer_box drv_inv nwell] 0]
    set nand_b [lindex [pin_centre drv_nand2 b] 1]
    set nor_b [lindex [pin_centre drv_nor2 b] 1]
    set bank_vcm [lindex [pin_centre trim_bank vcm] 1]
    set bank_rst [lindex [pin_centre trim_bank rst] 1]
    set bank_rep [lindex [pin_centre trim_bank rep] 1]
    set vref_x [lindex [pin_centre bp_switch vref] 0]
    set trim_vref_x [lindex [pin_centre bp_switch_trim vref] 0]

    # floorplan
    set cols [expr {[iwacx::design a] + [iwacx::design b]}]
    set ladder_x [cxc_link::right_edge $cols]
    set ladder_h [expr {14 * $pitch_y}]
    set x_switch [expr {$ladder_x + $ring_p + $ring_n + 2 * $gap}]
    set x_driver [expr {$x_switch + $switch_w}]
    set x_edge [expr {$x_driver + $inv_w}]
    set x_trim_switch [expr {$x_edge + $gate_w}]
    set x_right [expr {$x_trim_switch + $trim_switch_w}]
    set bottom [expr {2 * $pitch_y}]
    set top [expr {13 * $pitch_y}]
    # a gate row per q net in the order of their lanes in the bank, so that
    # each row meets or jogs down to its own. during reset the plates sit at
    # the held code: its bits are held high by nors with rst, the others low
    # by nands with rstb
    set nets [lsort -real -index 1 [lmap {net ys} $q_lanes {list $net [tcl::mathfunc::min {*}$ys]}]]
    set gates {}
    foreach item $nets {
        set net [lindex $item 0]
        regexp {\[(\d+)\]} $net -> k
        lappend gates [list [expr {($held >> $k) & 1 ? "nor2" : "nand2"}] trim\[$k\] $net]
    }
    set trim_top [expr {$trim_y + (1 + [llength $gates]) * $pitch_y}]

    # room for one vertical a jog between the trim switches and the bank,
    # past the rings where the jogs outnumber their width
    set jog_count 0
    set row 1
    foreach gate $gates {
        set p_y [expr {$trim_y + $row * $pitch_y + $signal_y}]
        set lanes [dict get $q_lanes [lindex $gate 2]]
        if {$p_y < [tcl::mathfunc::min {*}$lanes] || $p_y > [tcl::mathfunc::max {*}$lanes]} {
            incr jog_count
        }
        incr row
    }
    set rings [expr {$ring_p + $ring_n + 2 * $gap}]
    set jog_room [expr {0.64 + 0.66 * max(0, $jog_count - 1)}]
    set x_bank [expr {$x_right + max($rings, ceil($jog_room * 100.0) / 100.0)}]
    if {$trim_y < $bottom || $trim_top > $top} {
        error "the trim column ($trim_y to $trim_top um) leaves the bit column ($bottom to $top um)"
    }

    # rings, each with its own cell
    set inner_w [expr {$x_right - $x_switch + 2 * $gap}]
    set inner_h [expr {$top - $bottom + 2 * $gap}]
    guard_n::draw cxdac_guard_n $inner_w $inner_h
    guard_p::draw cxdac_guard_p [expr {$inner_w + 2 * ($ring_n + $gap)}] [expr {$inner_h + 2 * ($ring_n + $gap)}]

    iwacx::new_cell cxdac
    iwacx::place cxc_ladder ladder 0 0
    iwacx::place trim_bank trim $x_bank 0
    set ring_x [expr {$x_switch - $gap - $ring_n}]
    set ring_y [expr {$bottom - $gap - $ring_n}]
    iwacx::place cxdac_guard_n guard_n $ring_x $ring_y
    iwacx::place cxdac_guard_p guard_p [expr {$ring_x - $gap - $ring_p}] [expr {$ring_y - $gap - $ring_p}]
    set ring_bottom [expr {$ring_y - $gap - $ring_p / 2.0}]
    set ring_top [expr {$top + $gap + $ring_n + $gap + $ring_p / 2.0}]
    if {$x_bank > $x_right + $rings} {
        # the bank's shield meets guard_p across the room of the jogs
        iwacx::rect metal1 [expr {$x_right + $rings - $ring_p}] [expr {$ring_bottom - $ring_p / 2.0}] \
            [expr {$x_bank + 0.5}] [expr {$ring_top + $ring_p / 2.0}]
    }

    # bit column
    for {set k 0} {$k <= 10} {incr k} {
        set y [expr {($k + 2) * $pitch_y}]
        iwacx::place bp_switch switch_$k $x_switch $y
        place_mirrored drv_inv driver_$k $x_driver $y
        set pin [expr {$y + $signal_y}]
        iwacx::rect metal2 [expr {$ladder_x - 0.5}] [expr {$pin - 0.25}] [expr {$x_switch + 0.5}] [expr {$pin + 0.25}]
        input b\[$k\] [expr {$x_edge - 0.45}] $pin [expr {$x_edge - 1.34 - $track_pitch * $k}]
    }

    # the bit wells and vdd rails join guard_n at both ends
    set well_x1 [expr {$x_switch + $switch_well}]
    set well_x2 [expr {$x_edge - $inv_well}]
    set vdd_x $x_driver
    foreach {y1 y2} [list [expr {$bottom - $gap}] $bottom $top [expr {$top + $gap}]] {
        iwacx::rect nwell $well_x1 $y1 $well_x2 $y2
        iwacx::rect metal1 [expr {$vdd_x - $rail}] $y1 [expr {$vdd_x + $rail}] $y2
    }

    # trim column: rstb inverter, then one gate and its switch a row
    iwacx::place drv_inv rstb $x_edge $trim_y
    set a_y [expr {$trim_y + $signal_y}]
    set stub_x [expr {$x_edge + 0.45}]
    iwacx::stack $stub_x $a_y 2 4
    set rst_feeds [list $a_y]
    set rstb_feeds {}
    set jogs {}
    set row 1
    foreach gate $gates {
        lassign $gate kind trim_net q_net
        set y [expr {$trim_y + $row * $pitch_y}]
        iwacx::place drv_$kind gate_$row $x_edge $y
        place_mirrored bp_switch_trim trim_switch_$row $x_trim_switch $y
        input $trim_net $stub_x [expr {$y + $signal_y}] [expr {$stub_x + 0.91 + $track_pitch * ($row - 1)}]
        if {$kind eq "nor2"} {
            set b_y [expr {$y + $nor_b}]
            lappend rst_feeds $b_y
        } else {
            set b_y [expr {$y + $nand_b}]
            lappend rstb_feeds $b_y
        }
        iwacx::stack $stub_x $b_y 2 4

        # p to the trim bank, straight where the row meets the q line
        set p_y [expr {$y + $signal_y}]
        set lanes [dict get $q_lanes $q_net]
        set low [tcl::mathfunc::min {*}$lanes]
        set high [tcl::mathfunc::max {*}$lanes]
        if {$p_y >= $low && $p_y <= $high} {
            iwacx::rect metal2 [expr {$x_right - 0.5}] [expr {$p_y - 0.25}] [expr {$x_bank + 0.5}] [expr {$p_y + 0.25}]
        } else {
            lappend jogs $p_y $low
        }
        incr row
    }

    # p jogs down to the q lines, each on its own vertical, lower rows left
    set column 0
    foreach {p_y low} $jogs {
        if {$low > $p_y} {
            error "trim row at $p_y um must jog down to its q line at $low um"
        }
        set x [expr {$x_right + 0.25 + 0.66 * $column}]
        if {$x + 0.25 > $x_bank - 0.14} {
            error "[expr {[llength $jogs] / 2}] jogs do not fit between the trim switches and the trim bank"
        }
        iwacx::rect metal2 [expr {$x_right - 0.5}] [expr {$p_y - 0.25}] [expr {$x + 0.25}] [expr {$p_y + 0.25}]
        iwacx::rect metal2 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {$p_y + 0.25}]
        iwacx::rect metal2 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x_bank + 0.5}] [expr {$low + 0.25}]
        incr column
    }

    # rstb: the inverter's y past its edge, up met4 to the nand gates
    set rstb_x [expr {$stub_x + 1.2}]
    set y_end [expr {$x_edge + $inv_w + 1.0}]
    iwacx::rect metal2 [expr {$x_edge + $inv_w - 0.5}] [expr {$a_y - 0.25}] [expr {$y_end + 0.25}] [expr {$a_y + 0.25}]
    iwacx::stack $y_end $a_y 2 4
    met4_line $y_end $a_y $rstb_x $a_y
    met4_line $rstb_x $a_y $rstb_x [tcl::mathfunc::max {*}$rstb_feeds]
    foreach b_y $rstb_feeds {
        met4_line $stub_x $b_y $rstb_x $b_y
    }

    # trim column rails: the inverter's vdd over to the gates' rail, the
    # switches' vss to guard_p
    set trim_vdd [expr {$x_trim_switch}]
    set y [expr {$trim_y + $pitch_y}]
    iwacx::rect metal1 [expr {$x_edge + $inv_w - $rail}] [expr {$y - 0.5}] [expr {$trim_vdd + $rail}] $y
    # in the top gate row, above the jogs
    set y [expr {$trim_y + [llength $gates] * $pitch_y + 0.7}]
    set guard_x [expr {$x_right + $rings - 0.45}]
    iwacx::via via1 [expr {$x_right - $rail / 2.0}] $y
    iwacx::via via1 $guard_x $y
    iwacx::rect metal2 [expr {$x_right - $rail / 2.0}] [expr {$y - 0.25}] $guard_x [expr {$y + 0.25}]

    # bit switch and driver vss rails to guard_p
    foreach x [list [expr {$x_switch + $rail / 2.0}] $x_edge] {
        iwacx::via via1 $x $ring_bottom
        iwacx::via via1 $x [expr {$bottom + 0.35}]
        iwacx::rect metal2 [expr {$x - 0.25}] [expr {$ring_bottom - 0.25}] [expr {$x + 0.25}] [expr {$bottom + 0.6}]
    }

    # vdd: the trim rail to guard_n, guard_n up to the top edge
    set guard_n_top [expr {$top + $gap + $ring_n / 2.0}]
    iwacx::via via1 $trim_vdd [expr {$trim_top - 0.5}]
    iwacx::via via1 $trim_vdd $guard_n_top
    iwacx::rect metal2 [expr {$trim_vdd - 0.25}] [expr {$trim_top - 0.75}] [expr {$trim_vdd + 0.25}] [expr {$guard_n_top + 0.25}]

    # replica load above the trim gates, rb from the ladder's lane to its drains
    lassign [cxc_link::lane_y] lane_y1 lane_y2
    set lane_y1 [expr {12 * $pitch_y + $lane_y1}]
    set lane_y2 [expr {12 * $pitch_y + $lane_y2}]
    set load_x [expr {($x_edge + $trim_vdd) / 2.0}]
    if {$load_y - 1.5 < $trim_top || $load_y + 1.0 > $lane_y1} {
        error "the replica load at $load_y um leaves the space between the trim column and the rb lane"
    }
    set drain_x [replica_load $load_x $load_y [expr {$x_edge - 0.3}] [expr {$trim_vdd + 0.25}] $lane_y2]
    iwacx::rect metal2 [expr {$ladder_x - 0.5}] $lane_y1 [expr {$drain_x + 0.25}] $lane_y2

    # vref: both switch rails up to a met2 line along the top edge
    set vref_bit [expr {$x_switch + $vref_x}]
    set vref_trim [expr {$x_right - $trim_vref_x}]
    iwacx::via via1 $vref_bit [expr {$top - 0.4}]
    iwacx::via via1 $vref_trim [expr {$trim_top - 0.5}]
    iwacx::rect metal2 [expr {$vref_bit - 0.25}] [expr {$top - 0.65}] [expr {$vref_bit + 0.25}] $ladder_h
    iwacx::rect metal2 [expr {$vref_trim - 0.25}] [expr {$trim_top - 0.75}] [expr {$vref_trim + 0.25}] $ladder_h
    iwacx::rect metal2 [expr {$vref_bit - 0.25}] [expr {$ladder_h - 0.5}] [expr {$vref_trim + 0.25}] $ladder_h
    set vdd_pin [expr {$vref_trim + 1.4}]
    iwacx::via via1 $vdd_pin $guard_n_top
    iwacx::rect metal2 [expr {$vdd_pin - 0.25}] [expr {$guard_n_top - 0.25}] [expr {$vdd_pin + 0.25}] $ladder_h

    # vcm and rst: the ladder's lines down to buses along the bottom edge
    iwacx::rect metal2 0.3 0.3 0.9 $bottom
    iwacx::rect metal2 1.3 1.0 1.9 $bottom
    iwacx::rect metal2 0.3 0.3 [expr {$x_bank + 0.5}] 0.8
    if {abs($bank_vcm - 0.55) > 0.001} {
        error "the trim bank's vcm pin at $bank_vcm um is off the vcm bus"
    }
    set rst_x [expr {$x_bank - 0.3}]
    iwacx::rect metal2 1.3 1.0 [expr {$rst_x + 0.25}] 1.5
    iwacx::rect metal2 [expr {$rst_x - 0.25}] 1.0 [expr {$rst_x + 0.25}] [expr {$bank_rst + 0.25}]
    iwacx::rect metal2 [expr {$rst_x - 0.25}] [expr {$bank_rst - 0.25}] [expr {$x_bank + 0.5}] [expr {$bank_rst + 0.25}]
    # the rst line runs up the stub column, which holds the nand inputs
    # above it, so every nor row must sit below the nand rows
    set rst_top [tcl::mathfunc::max {*}$rst_feeds]
    if {[llength $rstb_feeds] && $rst_top > [tcl::mathfunc::min {*}$rstb_feeds]} {
        error "a nor row of the held code $held lies above a nand row, where the rst line would cross rstb"
    }
    iwacx::stack $stub_x 1.25 2 4
    met4_line $stub_x 1.25 $stub_x $rst_top

    # rep: the ladder's band on to the trim bank over a met3 vss strip,
    # tied to guard_p at both ends; the strip keeps capm.11 from the trim
    # bank's units, and guard_p lies under the rest of the route
    set band_end [expr {$cxc_link::x0 + [iwacx::design rep] * $iwacx::pitch_x}]
    iwacx::rect metal4 [expr {$band_end - 0.4}] $rep_y1 $ladder_x $rep_y2
    iwacx::rect metal4 $ladder_x $rep_y1 $x_bank [expr {$bank_rep + 0.25}]
    iwacx::rect metal4 [expr {$x_bank - 0.1}] [expr {$bank_rep - 0.25}] [expr {$x_bank + 0.5}] [expr {$bank_rep + 0.25}]
    iwacx::rect metal3 $ladder_x [expr {$rep_y1 - 0.2}] [expr {$x_bank - 0.6}] [expr {$bank_rep + 0.45}]
    foreach x [list [expr {$ladder_x + $ring_p / 2.0}] [expr {$x_bank - 1.0}]] {
        iwacx::stack $x $ring_top 1 3
    }

    # a met4 vss line between the route and the plates of top and p[10]
    # below it, hung from the bottom strips of the tie unit and the dummy
    set strips {}
    foreach column [list [iwacx::design rep] $cols] {
        set x [expr {$cxc_link::x0 + $column * $iwacx::pitch_x + $cap_unit::cx + 2.43}]
        iwacx::rect metal4 $x [expr {$top - 0.62}] [expr {$x + 0.48}] $shield_y2
        lappend strips $x
    }
    iwacx::rect metal4 [lindex $strips 0] $shield_y1 [expr {[lindex $strips 1] + 0.48}] $shield_y2

    # top and rep out to the left edge over met3 vss strips, which keep
    # capm.11 from the dummy units and reach the shield through a met2 jog
    foreach {net y} [list top [expr {12 * $pitch_y + 0.35}] rep [expr {$top + 0.35}]] {
        iwacx::rect metal4 0.3 [expr {$y - 0.25}] [expr {$cxc_link::landing_x - 0.05}] [expr {$y + 0.25}]
        iwacx::rect metal3 0.3 [expr {$y - 0.5}] 5.4 [expr {$y + 0.5}]
        iwacx::via via2 4.9 $y
        iwacx::via via1 5.75 $y
        iwacx::rect metal2 4.65 [expr {$y - 0.25}] 6.0 [expr {$y + 0.25}]
        iwacx::pin $net metal4 0.3 [expr {$y - 0.25}] 0.8 [expr {$y + 0.25}]
    }

    # ports on the block edge
    iwacx::pin vcm metal2 0.3 [expr {$ladder_h - 0.5}] 0.9 $ladder_h
    iwacx::pin rst metal2 1.3 [expr {$ladder_h - 0.5}] 1.9 $ladder_h
    iwacx::pin vref metal2 [expr {$vref_bit - 0.25}] [expr {$ladder_h - 0.5}] [expr {$vref_bit + 0.25}] $ladder_h
    iwacx::pin vdd metal2 [expr {$vdd_pin - 0.25}] [expr {$ladder_h - 0.5}] [expr {$vdd_pin + 0.25}] $ladder_h
    iwacx::pin vss metal1 10.0 0.0 10.5 0.5
}
