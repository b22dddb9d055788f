# a row of mim units on the unit pitch, each with its own plate flavour
#
# columns is a list of {top bottom} pairs as cap_unit::draw takes them.
# joined lists the column pairs {i j} whose met3 bottom plates are bridged.

namespace eval cap_xunit {}

proc cap_xunit::draw {name columns {joined {}}} {
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        return $name
    }
    set cells {}
    foreach column $columns {
        lappend cells [cap_unit::draw {*}$column]
    }

    iwacx::new_cell $name
    set x 0.0
    set index 0
    foreach cell $cells {
        iwacx::place $cell u$index $x 0
        set x [expr {$x + $iwacx::pitch_x}]
        incr index
    }

    # met3 bridge across the 0.34 um gap between neighbours
    foreach pair $joined {
        lassign $pair left right
        if {$right != $left + 1} {
            error "cap_xunit: only neighbours can be joined, got $pair"
        }
        set edge [expr {$right * $iwacx::pitch_x}]
        iwacx::rect metal3 [expr {$edge - 0.5}] 2.0 [expr {$edge + 0.5}] 4.5
    }
    return $name
}

# three units in parallel, top plates on the band, bottom plates on a strap
# along the upper edge as the next row's band would take them
proc cap_xunit::main {} {
    set columns [lrepeat 3 {down up}]
    draw cap_xunit $columns
    load cap_xunit
    set width [expr {3 * $iwacx::pitch_x}]
    iwacx::rect metal4 0 $iwacx::pitch_y $width [expr {$iwacx::pitch_y + $iwacx::band_h}]
    iwacx::pin top metal4 0.2 0.1 1.0 0.6
    iwacx::pin bot metal4 0.2 [expr {$iwacx::pitch_y + 0.1}] 1.0 [expr {$iwacx::pitch_y + 0.6}]
}
