# n well ring with an n+ tap on vdd around an opening of inner_w by inner_h,
# guard_p's ring with the well over it; the well encloses the tap by 0.24 um

namespace eval guard_n {}

proc guard_n::draw {name inner_w inner_h} {
    set width 0.9
    iwacx::new_cell $name
    lassign [guard_p::ring nsubdiff $inner_w $inner_h $width 0.24] outer_w outer_h
    iwacx::rect nwell 0 0 $outer_w $outer_h
    iwacx::erase_rect nwell $width $width [expr {$width + $inner_w}] [expr {$width + $inner_h}]
    iwacx::pin vdd metal1 0 0.5 $width 1.0
    return $name
}

# standalone ring around the wells of one switch and its mirrored driver
proc guard_n::main {} {
    draw guard_n 8.0 6.0
}
