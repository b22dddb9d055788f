# shared drawing helpers for the iwacx layout scripts, all sizes in um

source [file join [file dirname [file dirname [file normalize [info script]]]] design ratio.tcl]

namespace eval iwacx {
    variable pitch_x 7.1
    variable pitch_y 6.0
    variable band_h 0.7
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# unit counts from design/ladder.tcl, read as design/ratio.tcl reads them
proc iwacx::design {key} {
    variable root
    return [dict get [ratio::design [file join $root design ladder.tcl]] $key]
}

proc iwacx::require_kit {} {
    set kit [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    if {$kit ne "sky130A"} {
        error "iwacx draws on sky130A only, not '$kit'"
    }
    if {[tech name] ne "sky130A"} {
        error "iwacx draws on sky130A only, Magic has '[tech name]' loaded"
    }
}

proc iwacx::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc iwacx::erase_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    erase $layer
}

# magic draws a via as its cut with the metal enclosure, so via3 is larger
proc iwacx::via {kind x y} {
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3} $kind]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4} $kind]
    set cut [expr {[dict get {via1 0.3 via2 0.3 via3 0.4} $kind] / 2.0}]
    set pad [expr {[dict get {via1 0.5 via2 0.5 via3 0.6} $kind] / 2.0}]
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $kind [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# stacked vias between two metal levels at one point
proc iwacx::stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
    }
}

proc iwacx::pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select clear
    select area label
    port make
    select clear
}

proc iwacx::place {cell inst x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $inst
    select clear
}

proc iwacx::new_cell {name} {
    load $name -silent
    select top cell
    erase *
    select clear
    box 0 0 0 0
}

proc iwacx::write {name} {
    load $name
    select top cell
    set out [expr {[info exists ::env(GDS_DIR)] ? $::env(GDS_DIR) : "build/gds"}]
    file mkdir $out
    gds write [file join $out $name.gds]
}

# slice cells of the switch column, one ladder row tall: nfets on the left
# over a p tap and the vss rail, pfets on the right in an n well that runs
# through the top and bottom edges, so that stacked slices share one well

namespace eval iwacx {
    variable rail_w 0.6
}

# centre of the ladder's p bus within its row; the signal pins of the
# slices sit at this height so that abutted cells join without routing
proc iwacx::signal_y {} {
    return [expr {$cap_unit::cy + 1.0}]
}

# contact pitch of the kit's generator, l + 0.29 um; at l = 0.15 the poly
# contacts of more fingers widen it to 0.48 um
proc iwacx::fet_pitch {fingers length} {
    set pitch [expr {round(($length + 0.29) * 1000) / 1000.0}]
    if {$fingers == 1} {
        return $pitch
    }
    return [expr {max(0.48, $pitch)}]
}

# half width of a device's diffusion, as the kit's generator draws it
proc iwacx::fet_half {fingers {length 0.15}} {
    return [expr {[fet_pitch $fingers $length] * $fingers / 2.0 + 0.145}]
}

# one device from the kit's generator centred at (x, y), gates without met1;
# contacts: both, top or bottom poly contacts (more fingers alternate)
proc iwacx::fet {kind name x y width fingers {contacts both} {length 0.15}} {
    if {$width < 0.42} {
        error "$name: finger width $width is below the kit's 0.42 um"
    }
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "$name: finger count '$fingers' is not a positive integer"
    }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $width l $length nf $fingers \
        guard 0 full_metal 1 viagate 0 \
        topc [expr {$contacts ne "bottom"}] botc [expr {$contacts ne "top"}]
    # the generator centres the device's bounding box, so poly contacts on
    # one side only move the gates off its origin: place it by its gates
    set parent [cellname list window]
    select cell $name
    set device [lindex [what -list] 2 0 1]
    delete
    load $device -silent
    select top cell
    select clear
    select area $kind
    lassign [select bbox] x1 y1 x2 y2
    select clear
    load $parent -silent
    set dx [expr {[magic::i2u [expr {$x1 + $x2}]] / 2.0}]
    set dy [expr {[magic::i2u [expr {$y1 + $y2}]] / 2.0}]
    place $device $name [format %.3f [expr {$x - $dx}]] [format %.3f [expr {$y - $dy}]]

    set pitch [fet_pitch $fingers $length]
    set columns {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend columns [expr {$x + $pitch * ($i - $fingers / 2.0)}]
    }
    set gates {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend gates [expr {$x + $pitch * ($i - ($fingers - 1) / 2.0)}]
    }
    set half [fet_half $fingers $length]
    return [dict create y $y width $width columns $columns gates $gates \
                left [expr {$x - $half}] right [expr {$x + $half}]]
}

# met1 bands above (top) and below (bottom) a row of devices centred at y,
# half the height of its tallest device; contact columns reach them by straps
proc iwacx::band_y {y half side} {
    if {$side eq "top"} {
        return [list [expr {$y + $half + 0.17}] [expr {$y + $half + 0.47}]]
    }
    return [list [expr {$y - $half - 0.47}] [expr {$y - $half - 0.17}]]
}

proc iwacx::band {x1 x2 y half side} {
    lassign [band_y $y $half $side] y1 y2
    rect metal1 [expr {$x1 - 0.115}] $y1 [expr {$x2 + 0.115}] $y2
}

proc iwacx::strap {x y half side} {
    lassign [band_y $y $half $side] y1 y2
    if {$side eq "top"} {
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $y2
    } else {
        rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y
    }
}

# poly bar joining the gates of devices above or below the row, taken at xe
# through a contact up to a via1 pad; returns the pad's centre.  The bar
# keeps 0.225 um from the gate ends of the devices that it passes over, which
# must have no poly contact on that side.
proc iwacx::gate_bar {devices y half side xe} {
    set sign [expr {$side eq "top" ? 1 : -1}]
    set near [expr {$y + $sign * ($half + 0.355)}]
    set far [expr {$y + $sign * ($half + 0.685)}]
    set x1 [expr {$xe - 0.165}]
    set x2 [expr {$xe + 0.165}]
    foreach device $devices {
        set gates [dict get $device gates]
        set left [expr {[lindex $gates 0] - 0.165}]
        set right [expr {[lindex $gates end] + 0.165}]
        set edge [expr {$y + $sign * ([dict get $device width] / 2.0 + 0.1)}]
        rect poly $left [expr {min($edge, $far)}] $right [expr {max($edge, $far)}]
        set x1 [expr {min($x1, $left)}]
        set x2 [expr {max($x2, $right)}]
    }
    rect poly $x1 [expr {min($near, $far)}] $x2 [expr {max($near, $far)}]

    # the lower exit clears the band below the row
    if {$side eq "top"} {
        set ye [expr {$y + $half + 0.52}]
    } else {
        set ye [expr {$y - $half - 0.95}]
    }
    rect poly [expr {$xe - 0.165}] [expr {min($ye - 0.165, $near)}] \
        [expr {$xe + 0.165}] [expr {max($ye + 0.165, $near)}]
    rect polycont [expr {$xe - 0.085}] [expr {$ye - 0.085}] [expr {$xe + 0.085}] [expr {$ye + 0.085}]
    rect locali [expr {$xe - 0.165}] [expr {$ye - 0.165}] [expr {$xe + 0.165}] [expr {$ye + 0.165}]
    rect viali [expr {$xe - 0.085}] [expr {$ye - 0.085}] [expr {$xe + 0.085}] [expr {$ye + 0.085}]
    via via1 $xe $ye
    return $ye
}

# tap strip along y: diffusion, licon every 0.5 um, li and mcon
proc iwacx::tap {type x1 y1 x2 y2} {
    set contact [dict get {psubdiff psubdiffcont nsubdiff nsubdiffcont} $type]
    rect $type $x1 $y1 $x2 $y2
    set x [expr {($x1 + $x2) / 2.0}]
    set count [expr {int(($y2 - $y1 - 0.41) / 0.5) + 1}]
    set first [expr {($y1 + $y2) / 2.0 - 0.25 * ($count - 1)}]
    for {set i 0} {$i < $count} {incr i} {
        set yc [expr {$first + 0.5 * $i}]
        rect $contact [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
        rect viali [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
    }
    rect locali [expr {$x - 0.165}] [expr {$first - 0.085}] [expr {$x + 0.165}] \
        [expr {$first + 0.5 * ($count - 1) + 0.085}]
}

# vss rail on a p tap along the left edge, n well from well_x to the right
# edge with the vdd rail on an n tap
proc iwacx::slice {width well_x} {
    variable pitch_y
    variable rail_w
    rect nwell $well_x 0 $width $pitch_y
    tap psubdiff 0.14 0.3 0.56 [expr {$pitch_y - 0.3}]
    tap nsubdiff [expr {$width - 0.55}] 0.3 [expr {$width - 0.2}] [expr {$pitch_y - 0.3}]
    rect metal1 0 0 $rail_w $pitch_y
    rect metal1 [expr {$width - $rail_w}] 0 $width $pitch_y
    pin vss metal1 0 0.5 $rail_w 1.0
    pin vdd metal1 [expr {$width - $rail_w}] 0.5 $width 1.0
}

# centre line of a row of devices whose top pins sit at the ladder's p bus,
# refused where the row's lower exit would leave the cell
proc iwacx::slice_row {name half} {
    set y [expr {[signal_y] - $half - 0.52}]
    if {$y - $half - 1.2 < 0.3} {
        error "$name: fingers of [format %.2f [expr {2 * $half}]] um do not fit a $iwacx::pitch_y um row"
    }
    return $y
}

# lef view of a built cell, from its gds; the first line says how it is made
proc iwacx::write_lef {name} {
    set gds [expr {[info exists ::env(GDS_DIR)] ? $::env(GDS_DIR) : "build/gds"}]
    set out [expr {[info exists ::env(LEF_DIR)] ? $::env(LEF_DIR) : "build/lef"}]
    file mkdir $out
    gds read [file join $gds $name.gds]
    load $name
    select top cell
    if {[info procs ::${name}::directions] ne ""} {
        foreach {pin class use} [${name}::directions] {
            port $pin class $class
            port $pin use $use
        }
    }
    set path [file join $out $name.lef]
    lef write $path
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel "# generated by make lef from [file join $gds $name.gds]; do not edit\n$text"
    close $channel
}
