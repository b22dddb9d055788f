# 2-input nand driver: pfets in parallel, nfets in series with the b device
# on vss
#
# devices in one row: nfet b, nfet a, pfet a, pfet b.  Gate a is joined
# above the row and gate b below it, each leaving on met2 at the left edge;
# y leaves on met2 at the right edge as in drv_inv.

namespace eval drv_nand2 {}

# the four devices of a 2-input gate and the pins; returns the devices and
# the x of the y via
proc drv_nand2::row {name pwidth nwidth} {
    set half [expr {max(0.42, $pwidth / 2.0, $nwidth / 2.0)}]
    set y [iwacx::slice_row $name $half]
    set pin_y [iwacx::signal_y]
    iwacx::new_cell $name

    set xe 1.2
    set x [expr {$xe + 0.5 + 0.365}]
    set nb [iwacx::fet nfet nmos_b $x $y $nwidth 1 bottom]
    set na [iwacx::fet nfet nmos_a [expr {$x + 1.13}] $y $nwidth 1 top]
    set x [expr {[dict get $na right] + 0.9 + 0.365}]
    set pa [iwacx::fet pfet pmos_a $x $y $pwidth 1 top]
    set pb [iwacx::fet pfet pmos_b [expr {$x + 1.13}] $y $pwidth 1 bottom]
    set x_y [expr {[dict get $pb right] + 0.5}]
    set cell_w [expr {$x_y + 0.45 + $iwacx::rail_w}]
    iwacx::slice $cell_w [expr {[dict get $na right] + 0.45}]

    set ya [iwacx::gate_bar [list $na $pa] $y $half top $xe]
    set yb [iwacx::gate_bar [list $nb $pb] $y $half bottom $xe]
    iwacx::rect metal2 0 [expr {$ya - 0.25}] $xe [expr {$ya + 0.25}]
    iwacx::rect metal2 0 [expr {$yb - 0.25}] $xe [expr {$yb + 0.25}]
    iwacx::via via1 $x_y $pin_y
    iwacx::rect metal2 $x_y [expr {$pin_y - 0.25}] $cell_w [expr {$pin_y + 0.25}]
    iwacx::pin a metal2 0 [expr {$ya - 0.25}] 0.5 [expr {$ya + 0.25}]
    iwacx::pin b metal2 0 [expr {$yb - 0.25}] 0.5 [expr {$yb + 0.25}]
    iwacx::pin y metal2 [expr {$cell_w - 0.5}] [expr {$pin_y - 0.25}] $cell_w [expr {$pin_y + 0.25}]
    return [dict create y $y half $half nb $nb na $na pa $pa pb $pb x_y $x_y cell_w $cell_w]
}

proc drv_nand2::draw {name pwidth nwidth} {
    set row [row $name $pwidth $nwidth]
    dict with row {}
    lassign [dict get $nb columns] vss_x mid_b
    lassign [dict get $na columns] mid_a y_n
    lassign [dict get $pa columns] y_pa vdd_a
    lassign [dict get $pb columns] y_pb vdd_b

    foreach column [list $y_n $y_pa $y_pb] {
        iwacx::strap $column $y $half top
    }
    foreach column [list $vss_x $mid_b $mid_a $vdd_a $vdd_b] {
        iwacx::strap $column $y $half bottom
    }
    iwacx::band $y_n $x_y $y $half top
    iwacx::band $iwacx::rail_w $vss_x $y $half bottom
    iwacx::band $mid_b $mid_a $y $half bottom
    iwacx::band $vdd_a [expr {$cell_w - $iwacx::rail_w}] $y $half bottom
    return $name
}

proc drv_nand2::main {} {
    draw drv_nand2 0.84 0.84
}
