# p+ substrate ring on vss around an opening of inner_w by inner_h, whose
# lower left corner is at (0.7, 0.7); met1 over the whole ring

namespace eval guard_p {}

# ring of tap strips, type psubdiff or nsubdiff, of the given width, with
# the diffusion inset from both edges by margin; returns the outer size
proc guard_p::ring {type inner_w inner_h width margin} {
    if {$inner_w < 1.3 || $inner_h < 1.3} {
        error "guard ring opening $inner_w by $inner_h um is below 1.3 um"
    }
    set outer_w [expr {$inner_w + 2 * $width}]
    set outer_h [expr {$inner_h + 2 * $width}]
    set inner_x [expr {$width + $inner_w}]
    set inner_y [expr {$width + $inner_h}]
    set a $margin
    set b [expr {$width - $margin}]

    # sides along y with the corners, then along x
    iwacx::tap $type $a $a $b [expr {$outer_h - $a}]
    iwacx::tap $type [expr {$inner_x + $a}] $a [expr {$inner_x + $b}] [expr {$outer_h - $a}]
    iwacx::rect $type $a $a [expr {$outer_w - $a}] $b
    iwacx::rect $type $a [expr {$inner_y + $a}] [expr {$outer_w - $a}] [expr {$inner_y + $b}]
    taps_along_x $type $width $inner_x [expr {$width / 2.0}]
    taps_along_x $type $width $inner_x [expr {$inner_y + $width / 2.0}]

    iwacx::rect metal1 0 0 $outer_w $outer_h
    iwacx::erase_rect metal1 $width $width $inner_x $inner_y
    return [list $outer_w $outer_h]
}

# licon and mcon every 0.5 um along a side between x1 and x2, li joined to
# the strips along y
proc guard_p::taps_along_x {type x1 x2 y} {
    set contact [dict get {psubdiff psubdiffcont nsubdiff nsubdiffcont} $type]
    set count [expr {int(($x2 - $x1 - 0.41) / 0.5) + 1}]
    set first [expr {($x1 + $x2) / 2.0 - 0.25 * ($count - 1)}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$first + 0.5 * $i}]
        iwacx::rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        iwacx::rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    iwacx::rect locali [expr {$x1 / 2.0}] [expr {$y - 0.165}] [expr {$x2 + $x1 / 2.0}] [expr {$y + 0.165}]
}

proc guard_p::draw {name inner_w inner_h} {
    iwacx::new_cell $name
    ring psubdiff $inner_w $inner_h 0.7 0.14
    iwacx::pin vss metal1 0 0.5 0.7 1.0
    return $name
}

# standalone ring around one slice row of switch and driver
proc guard_p::main {} {
    draw guard_p 16.0 6.0
}
