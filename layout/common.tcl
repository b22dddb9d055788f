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
