# logic rows of the rom periphery, 4.0 um tall: vss rail at the bottom,
# nfets above it, pfets under the vdd rail at the top, gates as vertical
# poly.  A flipped row puts vss at the top, so that rows stacked in pairs
# share rails and n wells.  Coordinates below are local to the row.

namespace eval rom_row {
    variable height 4.0
    variable rail 0.3
    variable n_bottom 0.5
    variable p_top 3.5
    variable well_bottom 2.2
    variable base 0.0
    variable flip 0
    variable vss_edge 1
    variable vdd_edge 1
}

# vss_edge and vdd_edge say whether that rail lies on the cell's edge; a
# shared rail takes its contacts on the row boundary, where the contacts
# of both rows coincide
proc rom_row::place {y flipped {at_vss_edge 1} {at_vdd_edge 1}} {
    variable base
    variable flip
    variable vss_edge
    variable vdd_edge
    set base $y
    set flip $flipped
    set vss_edge $at_vss_edge
    set vdd_edge $at_vdd_edge
}

proc rom_row::y {local} {
    variable base
    variable flip
    variable height
    if {$flip} {
        return [expr {$base + $height - $local}]
    }
    return [expr {$base + $local}]
}

proc rom_row::rect {layer x1 y1 x2 y2} {
    set ya [y $y1]
    set yb [y $y2]
    iwacx::rect $layer $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]
}

proc rom_row::rail_y {net} {
    variable vss_edge
    variable vdd_edge
    variable height
    if {$net eq "vss"} {
        return [expr {$vss_edge ? 0.15 : 0.0}]
    }
    return [expr {$vdd_edge ? $height - 0.15 : $height}]
}

proc rom_row::rails {x1 x2} {
    variable rail
    variable height
    rect metal1 $x1 0 $x2 $rail
    rect metal1 $x1 [expr {$height - $rail}] $x2 $height
}

proc rom_row::well {x1 x2} {
    variable well_bottom
    variable height
    rect nwell $x1 $well_bottom $x2 $height
}

proc rom_row::diff_y {kind width} {
    variable n_bottom
    variable p_top
    if {$kind eq "n"} {
        return [list $n_bottom [expr {$n_bottom + $width}]]
    }
    return [list [expr {$p_top - $width}] $p_top]
}

# diffusion from one end contact column to the other
proc rom_row::diff {kind x1 x2 width} {
    lassign [diff_y $kind $width] y1 y2
    rect [dict get {n ndiff p pdiff} $kind] [expr {$x1 - 0.145}] $y1 [expr {$x2 + 0.145}] $y2
}

# a column of diffusion contacts under li; returns the li's span
proc rom_row::contact {kind x width} {
    lassign [diff_y $kind $width] y1 y2
    set count [expr {int(($width - 0.29) / 0.34 + 1e-6) + 1}]
    set first [expr {($y1 + $y2) / 2.0 - 0.17 * ($count - 1)}]
    set layer [dict get {n ndiffc p pdiffc} $kind]
    for {set i 0} {$i < $count} {incr i} {
        set yc [expr {$first + 0.34 * $i}]
        rect $layer [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
    }
    set low [expr {$first - 0.165}]
    set high [expr {$first + 0.34 * ($count - 1) + 0.165}]
    rect locali [expr {$x - 0.085}] $low [expr {$x + 0.085}] $high
    return [list $low $high]
}

# contact column tied to its rail: nfets to vss, pfets to vdd
proc rom_row::tie {kind x width} {
    lassign [contact $kind $x $width] low high
    set net [dict get {n vss p vdd} $kind]
    set yr [rail_y $net]
    rect locali [expr {$x - 0.085}] [expr {min($low, $yr - 0.085)}] [expr {$x + 0.085}] \
        [expr {max($high, $yr + 0.085)}]
    mcon $x $yr 0.23 0.29
}

# contact columns of an nfet and a pfet at one x, joined by li
proc rom_row::joined {x n_width p_width} {
    lassign [contact n $x $n_width] - n_high
    lassign [contact p $x $p_width] p_low -
    rect locali [expr {$x - 0.085}] $n_high [expr {$x + 0.085}] $p_low
}

proc rom_row::gate {x y1 y2} {
    rect poly [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y2
}

# gate over both diffusions of a column, or over one, with 0.13 um end caps
proc rom_row::gate_span {x kinds n_width p_width} {
    lassign [diff_y n $n_width] - n_high
    lassign [diff_y p $p_width] p_low -
    set low [expr {"n" in $kinds ? 0.37 : $p_low - 0.13}]
    set high [expr {"p" in $kinds ? 3.63 : $n_high + 0.13}]
    gate $x $low $high
}

proc rom_row::polycont {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

proc rom_row::mcon {x y {width 0.29} {height 0.29}} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc rom_row::via {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# met1 line at y between two x, 0.23 um tall
proc rom_row::line {x1 x2 y} {
    rect metal1 [expr {min($x1, $x2)}] [expr {$y - 0.115}] [expr {max($x1, $x2)}] [expr {$y + 0.115}]
}

# substrate and well taps centred at x: a p tap above the vss rail and an
# n tap under the vdd rail, each tied by li
proc rom_row::taps {x} {
    set x1 [expr {$x - 0.21}]
    set x2 [expr {$x + 0.21}]
    rect psubdiff $x1 0.5 $x2 1.3
    rect nsubdiff $x1 2.7 $x2 3.5
    foreach {layer yc} {psubdiffcont 0.73 psubdiffcont 1.07 nsubdiffcont 2.93 nsubdiffcont 3.27} {
        rect $layer [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
    }
    set low [rail_y vss]
    set high [rail_y vdd]
    rect locali [expr {$x - 0.085}] [expr {$low - 0.085}] [expr {$x + 0.085}] 1.235
    rect locali [expr {$x - 0.085}] 2.765 [expr {$x + 0.085}] [expr {$high + 0.085}]
    mcon $x $low 0.23 0.29
    mcon $x $high 0.23 0.29
}
