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
# centred as the unit is and with its straps moved with its plates, for the
# fractions of a unit that the retuned links need.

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

    # the generator's met3 is w + 1.86 by l + 0.4 um with the capm 0.73 um
    # left of its centre, so a fine unit centred at (cx, cy) shares the
    # unit's capm centre and the arrays keep one grid
    set half_w [expr {($w + 1.86) / 2.0}]
    set half_l [expr {($l + 0.4) / 2.0}]
    box [expr {$cx - $half_w}]um [expr {$cy - $half_l}]um [expr {$cx - $half_w}]um [expr {$cy - $half_l}]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 mim w $w l $l nx 1 ny 1
    select clear

    set capm_x1 [expr {$cx - 0.73 - $w / 2.0}]
    set capm_x2 [expr {$cx - 0.73 + $w / 2.0}]
    set strap_x1 [expr {max($cx - 2.0, $capm_x1 + 0.25)}]
    set strap_x2 [expr {min($cx + 0.5, $capm_x2 - 0.3)}]
    set strip_x [expr {$cx + $half_w - 0.5}]
    set via_x [expr {$cx + $half_w - 1.08}]
    set band $iwacx::band_h
    switch $top {
        down {
            iwacx::rect metal4 0 0 $iwacx::pitch_x $band
            iwacx::rect metal4 $strap_x1 [expr {$band - 0.1}] $strap_x2 [expr {$cy - $l / 2.0 + 0.3}]
        }
    }
    switch $top {
        up {
            iwacx::rect metal4 $strap_x1 [expr {$cy + $l / 2.0 - 0.3}] $strap_x2 $iwacx::pitch_y
        }
        tie {
            iwacx::rect metal4 [expr {$strip_x - 1.43}] [expr {$cy - 0.6}] [expr {$strip_x + 0.07}] [expr {$cy + 0.6}]
        }
    }
    switch $bottom {
        up {
            iwacx::rect metal4 $strip_x [expr {$cy + $l / 2.0}] [expr {$strip_x + 0.48}] $iwacx::pitch_y
        }
        bus {
            iwacx::via via2 $via_x [expr {$cy + 1.0}]
            iwacx::rect metal2 0 [expr {$cy + 0.75}] $iwacx::pitch_x [expr {$cy + 1.25}]
        }
        tie {
            iwacx::stack $via_x [expr {$cy - min(1.2, $l / 2.0 - 0.3)}] 1 3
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
