# one 2 um by 2 um mim unit of the trim bank on a 5.0 um by 3.54 um pitch
#
# the pitch is the rule minimum: capm.11 asks 1.34 um from a capm to the
# met3 of the unit on its left and of the unit below.
# top: down (to the met4 band along the cell's lower edge), up (strap to the
# top edge) or tie (to the generator's met4 strip of the bottom plate)
# bottom: none, lane0 to lane2 (via2 to a met2 lane under the plate), down
# (strip to the band along the lower edge), tie
# (vias to the met1 shield on the lane1 spot) or up (strip to the top edge)

namespace eval cap_small {
    variable size 2
    variable pitch_x 5.0
    variable pitch_y 3.54
    variable band_h 0.5
    variable cx 2.5
    variable cy 2.02
    variable via_x 0.85
    variable lanes {lane0 -0.7 lane1 0.0 lane2 0.7}
}

proc cap_small::cellname {top bottom} {
    if {$top eq "down" && $bottom eq "none"} {
        return cap_small
    }
    return cap_small_${top}_$bottom
}

proc cap_small::lane_y {lane} {
    variable cy
    variable lanes
    return [expr {$cy + [dict get $lanes $lane]}]
}

proc cap_small::draw {top bottom} {
    variable size
    variable pitch_x
    variable pitch_y
    variable band_h
    variable cx
    variable cy
    variable via_x
    variable lanes
    set name [cellname $top $bottom]
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        return $name
    }
    if {$top ni {down up tie} || ($bottom ni {none tie up down} && ![dict exists $lanes $bottom])} {
        error "cap_small: no flavour $top/$bottom"
    }
    iwacx::new_cell $name
    set half [expr {$size / 2.0}]
    box [expr {$cx - $half - 0.93}]um [expr {$cy - $half - 0.2}]um \
        [expr {$cx - $half - 0.93}]um [expr {$cy - $half - 0.2}]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 mim w $size l $size nx 1 ny 1
    select clear

    # the generator's top plate met4 ends at cx + 0.075, its strip starts
    # at cx + 1.43 and spans cy -/+ 1.14
    switch $top {
        down {
            iwacx::rect metal4 0 0 $pitch_x $band_h
            iwacx::rect metal4 [expr {$cx - 1.3}] [expr {$band_h - 0.1}] [expr {$cx - 0.2}] [expr {$cy - 0.7}]
        }
        up {
            iwacx::rect metal4 [expr {$cx - 1.3}] [expr {$cy + 0.7}] [expr {$cx - 0.2}] $pitch_y
        }
        tie {
            iwacx::rect metal4 [expr {$cx - 0.2}] [expr {$cy - 0.3}] [expr {$cx + 1.6}] [expr {$cy + 0.3}]
        }
    }
    switch $bottom {
        none {}
        up {
            iwacx::rect metal4 [expr {$cx + 1.43}] [expr {$cy + 1.0}] [expr {$cx + 1.91}] $pitch_y
        }
        down {
            iwacx::rect metal4 [expr {$cx + 1.43}] 0 [expr {$cx + 1.91}] [expr {$cy - 1.0}]
        }
        tie {
            iwacx::stack [expr {$cx + $via_x}] [lane_y lane1] 1 3
        }
        default {
            iwacx::via via2 [expr {$cx + $via_x}] [lane_y $bottom]
        }
    }
    return $name
}

proc cap_small::main {} {
    variable cx
    variable cy
    draw down none
    load cap_small
    iwacx::pin top metal4 0.2 0.1 1.0 0.4
    iwacx::pin bot metal3 [expr {$cx + 0.5}] [expr {$cy - 0.9}] [expr {$cx + 1.2}] [expr {$cy - 0.4}]
}
