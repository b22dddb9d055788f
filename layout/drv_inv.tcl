# driver inverter of one bit
#
# a arrives on met2 at the left edge; y leaves on met2 at the right edge at
# the height of the switch's in, so that a driver mirrored about its right
# edge meets the switch well to well.

namespace eval drv_inv {}

proc drv_inv::draw {name pwidth nwidth} {
    set half [expr {max(0.42, $pwidth / 2.0, $nwidth / 2.0)}]
    set y [iwacx::slice_row $name $half]
    set pin_y [iwacx::signal_y]
    iwacx::new_cell $name

    # devices
    set xe 1.2
    set n [iwacx::fet nfet nmos [expr {$xe + 0.5 + 0.365}] $y $nwidth 1]
    set p [iwacx::fet pfet pmos [expr {[dict get $n right] + 0.9 + 0.365}] $y $pwidth 1]
    set x_y [expr {[dict get $p right] + 0.5}]
    set cell_w [expr {$x_y + 0.45 + $iwacx::rail_w}]
    iwacx::slice $cell_w [expr {[dict get $n right] + 0.45}]

    # sources to the rails below, drains to y above
    lassign [dict get $n columns] n_source n_drain
    lassign [dict get $p columns] p_drain p_source
    iwacx::strap $n_source $y $half bottom
    iwacx::strap $n_drain $y $half top
    iwacx::strap $p_drain $y $half top
    iwacx::strap $p_source $y $half bottom
    iwacx::band $iwacx::rail_w $n_source $y $half bottom
    iwacx::band $p_source [expr {$cell_w - $iwacx::rail_w}] $y $half bottom
    iwacx::band $n_drain $x_y $y $half top

    # pins
    iwacx::gate_bar [list $n $p] $y $half top $xe
    iwacx::rect metal2 0 [expr {$pin_y - 0.25}] $xe [expr {$pin_y + 0.25}]
    iwacx::via via1 $x_y $pin_y
    iwacx::rect metal2 $x_y [expr {$pin_y - 0.25}] $cell_w [expr {$pin_y + 0.25}]
    iwacx::pin a metal2 0 [expr {$pin_y - 0.25}] 0.5 [expr {$pin_y + 0.25}]
    iwacx::pin y metal2 [expr {$cell_w - 0.5}] [expr {$pin_y - 0.25}] $cell_w [expr {$pin_y + 0.25}]
    return $name
}

proc drv_inv::main {} {
    draw drv_inv 0.84 0.42
}
