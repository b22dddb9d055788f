# shared drawing helpers for the iwacx layout scripts, all sizes in um

namespace eval iwacx {
    variable pitch_x 6.2
    variable pitch_y 6.0
    variable unit_w 4.0
    variable unit_l 4.0
    variable band_h 0.7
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

# pad of 0.5 um on both metals around a 0.3 um cut area
proc iwacx::via {kind x y} {
    set lower [dict get {via1 metal1 via2 metal2 via3 metal3} $kind]
    set upper [dict get {via1 metal2 via2 metal3 via3 metal4} $kind]
    rect $lower [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect $upper [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect $kind [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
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
    getcell $cell child ll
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

proc iwacx::drc_count {name} {
    load $name
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count [drc list count total]
    if {$count > 0} {
        foreach {why boxes} [drc listall why] {
            puts stderr "drc $name: $why ([llength $boxes])"
        }
    }
    return $count
}
