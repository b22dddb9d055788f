# bottom-plate switch of one bit: pfet fingers from vref to p, nfet fingers
# from p to vss, one gate in
#
# p leaves on met2 at the left edge, at the height of the ladder's p bus, so
# that the switch abuts the ladder's right edge; in arrives on met2 at the
# right edge, where the driver's y meets it.  vref is a met1 rail between the
# pfets and the vdd rail.

namespace eval bp_switch {}

proc bp_switch::draw {name pfingers nfingers width} {
    set half [expr {max(0.42, $width / 2.0)}]
    set y [iwacx::slice_row $name $half]
    set pin_y [iwacx::signal_y]
    set rail $iwacx::rail_w
    iwacx::new_cell $name

    # devices
    set x_p 1.2
    set x [expr {$x_p + 0.5 + [iwacx::fet_half $nfingers]}]
    set n [iwacx::fet nfet nmos $x $y $width $nfingers]
    set x [expr {[dict get $n right] + 0.9 + [iwacx::fet_half $pfingers]}]
    set p [iwacx::fet pfet pmos $x $y $width $pfingers]
    set xe [expr {[dict get $p right] + 0.5}]
    set vref_x [expr {$xe + 0.45}]
    set cell_w [expr {$vref_x + 0.5 + 0.3 + $rail}]
    iwacx::slice $cell_w [expr {[dict get $n right] + 0.45}]

    # even columns to p above, odd ones to vss and vref below
    set last_p 0
    foreach device [list $n $p] {
        set index 0
        foreach column [dict get $device columns] {
            if {$index % 2 == 0} {
                iwacx::strap $column $y $half top
                set last_p $column
            } else {
                iwacx::strap $column $y $half bottom
            }
            incr index
        }
    }
    iwacx::band $x_p $last_p $y $half top
    iwacx::band $rail [lindex [dict get $n columns] end-[expr {1 - $nfingers % 2}]] $y $half bottom
    iwacx::band [lindex [dict get $p columns] 1] $vref_x $y $half bottom

    # p out to the left edge, in from the right edge
    iwacx::via via1 $x_p $pin_y
    iwacx::rect metal2 0 [expr {$pin_y - 0.25}] $x_p [expr {$pin_y + 0.25}]
    iwacx::gate_bar [list $n $p] $y $half top $xe
    iwacx::rect metal2 $xe [expr {$pin_y - 0.25}] $cell_w [expr {$pin_y + 0.25}]
    iwacx::rect metal1 $vref_x 0 [expr {$vref_x + 0.5}] $iwacx::pitch_y

    iwacx::pin p metal2 0 [expr {$pin_y - 0.25}] 0.5 [expr {$pin_y + 0.25}]
    iwacx::pin in metal2 [expr {$cell_w - 0.5}] [expr {$pin_y - 0.25}] $cell_w [expr {$pin_y + 0.25}]
    iwacx::pin vref metal1 $vref_x 0.5 [expr {$vref_x + 0.5}] 1.0
    return $name
}

# two pfet fingers and one nfet finger of 0.84 um
proc bp_switch::main {} {
    draw bp_switch 2 1 0.84
}
