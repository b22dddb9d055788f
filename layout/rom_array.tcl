# nor rom array with its precharge row; a via1 from a cell's drain strap to
# its bitline stores a 0

source [file join $iwacx::root rom words.tcl]

namespace eval rom_array {
    variable contents [file join $iwacx::root rom contents.hex]
    variable pitch 4.0
    variable width 96.0
    variable fet_w 0.84
    variable rail_w 0.4
    variable wordline_y 2.0
    variable cell_y 1.15
    variable clock_y 32.75
    variable precharge_y 33.7
    variable vdd_y 34.65

    # gate contact heads of the kit's generator for one 0.84 um finger, from
    # the device's centre: the head's poly band and the near edge of its li
    variable nfet_head {0.53 0.86 0.61}
    variable pfet_head {-0.905 -0.575 -0.655}
}

# one row of cell nfets centred at y, gates up to the wordline strap at yw,
# sources down to the vss rail at ys; bits are the row's stored values
proc rom_array::cell_row {row bits y yw ys} {
    variable pitch
    variable fet_w
    variable nfet_head
    lassign $nfet_head poly_1 poly_2 li_edge
    set gates {}
    for {set bitline 0} {$bitline < [llength $bits]} {incr bitline} {
        set x0 [expr {$bitline * $pitch}]
        set bl_x [expr {$x0 + $pitch / 2.0}]
        set fet [iwacx::fet nfet cell_${row}_$bitline [expr {$x0 + 1.0}] $y $fet_w 1 top]
        lassign [dict get $fet columns] source drain
        set gate [dict get $fet gates]
        lappend gates $gate

        iwacx::rect metal1 [expr {$source - 0.115}] $ys [expr {$source + 0.115}] $y
        iwacx::rect metal1 [expr {$drain - 0.115}] [expr {$y - 0.25}] [expr {$bl_x + 0.25}] [expr {$y + 0.25}]
        gate_contact $gate [expr {$y + $li_edge}] $yw
        iwacx::tap psubdiff [expr {$x0 + 2.79}] [expr {$ys - 0.21}] [expr {$x0 + 3.21}] [expr {$ys + 0.21}]
        if {[lindex $bits $bitline] == 0} {
            iwacx::via via1 $bl_x $y
        }
    }

    # the poly bar runs through the gates' contact heads
    iwacx::rect poly [expr {[lindex $gates 0] - 0.165}] [expr {$y + $poly_1}] \
        [expr {[lindex $gates end] + 0.165}] [expr {$y + $poly_2}]
}

# li from a gate's contact head (edge at y_head) to an mcon at y
proc rom_array::gate_contact {x y_head y} {
    set y1 [expr {min($y_head, $y - 0.085)}]
    set y2 [expr {max($y_head, $y + 0.085)}]
    iwacx::rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    iwacx::rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc rom_array::draw {name grid} {
    variable pitch
    variable width
    variable fet_w
    variable rail_w
    variable wordline_y
    variable cell_y
    variable clock_y
    variable precharge_y
    variable vdd_y
    variable pfet_head
    lassign $pfet_head poly_1 poly_2 li_edge
    set rows [llength $grid]
    set bitlines [llength [lindex $grid 0]]
    if {$bitlines * $pitch != $width} {
        error "$bitlines bitlines at $pitch um do not fill $width um"
    }
    iwacx::new_cell $name

    # cell rows, vss rails joined at the right edge
    set strap_end [expr {$width - 1.0}]
    for {set row 0} {$row < $rows} {incr row} {
        set y0 [expr {$row * $pitch}]
        set ys [expr {$y0 + 0.15 + $rail_w / 2.0}]
        set yw [expr {$y0 + $wordline_y}]
        iwacx::rect metal1 0 [expr {$ys - $rail_w / 2.0}] $width [expr {$ys + $rail_w / 2.0}]
        iwacx::rect metal1 0 [expr {$yw - 0.25}] $strap_end [expr {$yw + 0.25}]
        cell_row $row [lindex $grid $row] [expr {$y0 + $cell_y}] $yw $ys
        iwacx::pin wl\[$row\] metal1 0 [expr {$yw - 0.25}] 0.5 [expr {$yw + 0.25}]
    }
    set top_rail [expr {($rows - 1) * $pitch + 0.15 + $rail_w}]
    iwacx::rect metal1 [expr {$width - 0.5}] 0.15 $width $top_rail
    iwacx::pin vss metal1 0 0.15 0.5 [expr {0.15 + $rail_w}]

    # precharge row in one n well: gates down to clk, sources up to vdd
    set well_y1 [expr {$clock_y - 0.45}]
    set well_y2 [expr {$vdd_y + 0.55}]
    iwacx::rect nwell 0.3 $well_y1 [expr {$width - 0.3}] $well_y2
    iwacx::rect metal1 0 [expr {$clock_y - 0.25}] $strap_end [expr {$clock_y + 0.25}]
    iwacx::rect metal1 0 [expr {$vdd_y - 0.25}] [expr {$width - 0.5}] [expr {$vdd_y + 0.25}]
    set gates {}
    for {set bitline 0} {$bitline < $bitlines} {incr bitline} {
        set x0 [expr {$bitline * $pitch}]
        set bl_x [expr {$x0 + $pitch / 2.0}]
        set fet [iwacx::fet pfet precharge_$bitline [expr {$x0 + 1.0}] $precharge_y $fet_w 1 bottom]
        lassign [dict get $fet columns] source drain
        set gate [dict get $fet gates]
        lappend gates $gate

        iwacx::rect metal1 [expr {$source - 0.115}] $precharge_y [expr {$source + 0.115}] [expr {$vdd_y + 0.25}]
        iwacx::rect metal1 [expr {$drain - 0.115}] [expr {$precharge_y - 0.25}] \
            [expr {$bl_x + 0.25}] [expr {$precharge_y + 0.25}]
        gate_contact $gate [expr {$precharge_y + $li_edge}] $clock_y
        iwacx::tap nsubdiff [expr {$x0 + 2.79}] [expr {$vdd_y - 0.21}] [expr {$x0 + 3.21}] [expr {$vdd_y + 0.21}]
        iwacx::via via1 $bl_x $precharge_y

        # bitline from the bottom edge to the precharge drain
        iwacx::rect metal2 [expr {$bl_x - 0.2}] 0 [expr {$bl_x + 0.2}] [expr {$precharge_y + 0.25}]
        iwacx::pin bl\[$bitline\] metal2 [expr {$bl_x - 0.2}] 0 [expr {$bl_x + 0.2}] 0.5
    }
    iwacx::rect poly [expr {[lindex $gates 0] - 0.165}] [expr {$precharge_y + $poly_1}] \
        [expr {[lindex $gates end] + 0.165}] [expr {$precharge_y + $poly_2}]
    iwacx::pin clk metal1 0 [expr {$clock_y - 0.25}] 0.5 [expr {$clock_y + 0.25}]
    iwacx::pin vdd metal1 0 [expr {$vdd_y - 0.25}] 0.5 [expr {$vdd_y + 0.25}]
    return $name
}

proc rom_array::main {} {
    variable contents
    draw rom_array [rom::grid [rom::read_words $contents]]
}
