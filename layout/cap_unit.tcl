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

namespace eval cap_unit {
    variable cx 3.55
    variable cy 3.24
}

proc cap_unit::cellname {top bottom} {
    if {$top eq "down" && $bottom eq "none"} {
        return cap_unit
    }
    return cap_unit_${top}_$bottom
}

proc cap_unit::draw {top bottom} {
    variable cx
    variable cy
    set name [cellname $top $bottom]
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        return $name
    }
    if {$top ni {down up tie} || $bottom ni {none up bus tie}} {
        error "cap_unit: no flavour $top/$bottom"
    }
    iwacx::new_cell $name
    box [expr {$cx - 2.93}]um [expr {$cy - 2.2}]um [expr {$cx - 2.93}]um [expr {$cy - 2.2}]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 mim w [iwacx::design unit_w] l [iwacx::design unit_l] nx 1 ny 1
    select clear

    set band $iwacx::band_h
    switch $top {
        down {
            iwacx::rect metal4 0 0 $iwacx::pitch_x $band
            iwacx::rect metal4 [expr {$cx - 2.0}] [expr {$band - 0.1}] [expr {$cx + 0.5}] [expr {$cy - 1.7}]
        }
    }
    switch $top {
        up {
            iwacx::rect metal4 [expr {$cx - 2.0}] [expr {$cy + 1.7}] [expr {$cx + 0.5}] $iwacx::pitch_y
        }
        tie {
            iwacx::rect metal4 [expr {$cx + 1.0}] [expr {$cy - 0.6}] [expr {$cx + 2.5}] [expr {$cy + 0.6}]
        }
    }
    switch $bottom {
        up {
            iwacx::rect metal4 [expr {$cx + 2.43}] [expr {$cy + 2.0}] [expr {$cx + 2.91}] $iwacx::pitch_y
        }
        bus {
            iwacx::via via2 [expr {$cx + 1.85}] [expr {$cy + 1.0}]
            iwacx::rect metal2 0 [expr {$cy + 0.75}] $iwacx::pitch_x [expr {$cy + 1.25}]
        }
        tie {
            iwacx::stack [expr {$cx + 1.85}] [expr {$cy - 1.2}] 1 3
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
