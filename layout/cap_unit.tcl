# one 4 um by 4 um mim unit on a 7.1 um by 6.0 um pitch
#
# the top plate (capm, met4) reaches the cell's bottom edge as a met4 band,
# the bottom plate (met3) ends in the generator's met4 strip on the right.
# top: down (band), up (to the band of the row above) or tie (to the strip)
# bottom: none, up (strip to the row above), bus (via2 to a met2 bus across
# the cell) or tie (vias to the met1 shield)
#
# neighbours keep 1.44 um of met3 from each other's capm (capm.11 asks 1.34),
# so units of different nets can sit side by side without joins.
#
# a fine unit is a smaller mim (w and l from 2 to 4 um) in the same slot,
# with its lower left corner where the unit's is and the straps moved with
# its plates, for the fractions of a unit that the retuned links need.

namespace eval cap_unit {
    variable cx 3.55
    variable cy 3.24
}

proc cap_unit::cellname {top bottom {w ""} {l ""}} {
    if {$w ne ""} {
        return [string map {. p} cap_fine_${w}x${l}_${top}_$bottom]
    }
    if {$top eq "down" && $bottom eq "none"} {
        return cap_unit
    }
    return cap_unit_${top}_$bottom
}

proc cap_unit::draw {top bottom {w ""} {l ""}} {
    variable cx
    variable cy
    set name [cellname $top $bottom $w $l]
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        return $name
    }
    if {$top ni {down up tie} || $bottom ni {none up bus tie}} {
        error "cap_unit: no flavour $top/$bottom"
    }
    set unit_w [iwacx::design unit_w]
    set unit_l [iwacx::design unit_l]
    if {$w eq ""} {
        set w $unit_w
        set l $unit_l
    } elseif {![string is double -strict $w] || ![string is double -strict $l]
              || $w < 2.0 || $l < 2.0 || $w > $unit_w || $l > $unit_l} {
        error "cap_unit: a fine unit of $w x $l um is outside 2 um to the unit"
    }
    iwacx::new_cell $name
    set x0 [expr {$cx - 2.93}]
    set y0 [expr {$cy - 2.2}]
    box ${x0}um ${y0}um ${x0}um ${y0}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 mim w $w l $l nx 1 ny 1
    select clear

    # straps follow the plates: the top plate's right edge and the strip of
    # the bottom plate move with w, the strip's top with l
    set dw [expr {$w - $unit_w}]
    set dl [expr {$l - $unit_l}]
    set strap_right [expr {min($cx + 0.5, $x0 + $w - 0.1)}]
    set band $iwacx::band_h
    switch $top {
        down {
            iwacx::rect metal4 0 0 $iwacx::pitch_x $band
            iwacx::rect metal4 [expr {$cx - 2.0}] [expr {$band - 0.1}] $strap_right [expr {$cy - 1.7}]
        }
    }
    switch $top {
        up {
            iwacx::rect metal4 [expr {$cx - 2.0}] [expr {$cy + 1.7 + $dl}] $strap_right $iwacx::pitch_y
        }
        tie {
            iwacx::rect metal4 [expr {$cx + 1.0 + $dw}] [expr {$cy - 0.6 + $dl / 2.0}] \
                [expr {$cx + 2.5 + $dw}] [expr {$cy + 0.6 + $dl / 2.0}]
        }
    }
    switch $bottom {
        up {
            iwacx::rect metal4 [expr {$cx + 2.43 + $dw}] [expr {$cy + 2.0 + $dl}] \
                [expr {$cx + 2.91 + $dw}] $iwacx::pitch_y
        }
        bus {
            iwacx::via via2 [expr {$cx + 1.85 + $dw}] [expr {$cy + 1.0 + $dl}]
            iwacx::rect metal2 0 [expr {$cy + 0.75 + $dl}] $iwacx::pitch_x [expr {$cy + 1.25 + $dl}]
        }
        tie {
            iwacx::stack [expr {$cx + 1.85 + $dw}] [expr {$cy - 1.2}] 1 3
        }
    }
    return $name
}

proc cap_unit::main {} {
    variable cx
    variable cy
    draw down none
    load cap_unit
    iwacx::pin top metal4 0.2 0.1 1.0 0.6
    iwacx::pin bot metal3 [expr {$cx + 1.5}] [expr {$cy - 1.5}] [expr {$cx + 2.2}] [expr {$cy - 0.8}]
}
