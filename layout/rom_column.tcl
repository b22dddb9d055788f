# rom read column, one output bit, 8 um wide so that twelve abut under the
# array: the tracks run the full width and join their neighbours
#
# the pass gates lie under the s0 and s1 tracks with their gates drawn along
# them.  Above the tracks a row of nfets and a row of pfets share their
# vertical gates; between the rows four met1 lines carry the gate nets, and
# met2 risers bring clk, clkb and sense up from the tracks.

namespace eval rom_column {
    variable width 8.0
    variable height 10.3

    # track centres and the widths of the rails
    variable tracks {vss 0.5 s0 2.0 s1 3.0 clk 4.0 clkb 5.0}
    variable track_w 0.34
    variable rail_w 0.6

    # device rows: nfet bottoms, pfet tops, and the well between
    variable n_bottom 5.8
    variable p_top 9.3
    variable well_bottom 7.0

    # gap lines between the rows, bottom to top
    variable line_y {6.5 6.9 7.3 7.7}
    variable local_vss 5.46

    # gate pads in the gap: row a for the split clock gates, row b for the
    # shared gates beside them, 0.54 um apart so that the pads clear
    variable row_a 7.15
    variable row_b 7.69
}

proc rom_column::square {layer x y half} {
    iwacx::rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc rom_column::li {x y1 y2} {
    iwacx::rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# contacts down a node of a device row, 0.34 um apart, 0.06 um inside the
# diffusion; returns the span of li that covers them
proc rom_column::contacts {kind x y1 y2} {
    set count [expr {int(($y2 - $y1 - 0.12 - 0.17) / 0.34 + 1e-6) + 1}]
    set first [expr {($y1 + $y2) / 2.0 - 0.17 * ($count - 1)}]
    for {set i 0} {$i < $count} {incr i} {
        square $kind $x [expr {$first + 0.34 * $i}] 0.085
    }
    set low [expr {$first - 0.165}]
    set high [expr {$first + 0.34 * ($count - 1) + 0.165}]
    li $x $low $high
    return [list $low $high]
}

proc rom_column::mcon {x y} {
    square viali $x $y 0.085
    iwacx::rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    iwacx::rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# via1 from a horizontal met1 line to a vertical met2 line
proc rom_column::via {x y} {
    iwacx::rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    iwacx::rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    square via1 $x $y 0.13
}

# poly contact with its li; vertical gates take a pad long in y, the pass
# gates along the tracks one long in x
proc rom_column::gate_pad {x y {along y}} {
    square polycont $x $y 0.085
    if {$along eq "y"} {
        iwacx::rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
        iwacx::rect locali [expr {$x - 0.085}] [expr {$y - 0.175}] [expr {$x + 0.085}] [expr {$y + 0.175}]
    } else {
        iwacx::rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
        iwacx::rect locali [expr {$x - 0.175}] [expr {$y - 0.085}] [expr {$x + 0.175}] [expr {$y + 0.085}]
    }
}

proc rom_column::gate {x y1 y2} {
    iwacx::rect poly [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y2
}

proc rom_column::line {index x1 x2} {
    variable line_y
    set y [lindex $line_y $index]
    iwacx::rect metal1 [expr {$x1 - 0.145}] [expr {$y - 0.13}] [expr {$x2 + 0.145}] [expr {$y + 0.13}]
    return $y
}

proc rom_column::riser {x y1 y2} {
    iwacx::rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    via $x $y1
    via $x $y2
}

# pass gate under a track: the gate runs along the track at gate_y, the
# bitline side of the diffusion lies on the far side from sense_y
proc rom_column::pass {x gate_y sense_y pad_x} {
    set sign [expr {$sense_y > $gate_y ? 1 : -1}]
    iwacx::rect ndiff [expr {$x - 0.42}] [expr {$gate_y - 0.435}] [expr {$x + 0.42}] [expr {$gate_y + 0.435}]
    iwacx::rect poly [expr {min($x - 0.55, $pad_x)}] [expr {$gate_y - 0.075}] \
        [expr {max($x + 0.55, $pad_x)}] [expr {$gate_y + 0.075}]
    gate_pad $pad_x $gate_y x
    mcon $pad_x $gate_y

    # two contacts a side, li wider than them across the gate
    foreach side {1 -1} {
        set yc [expr {$gate_y + $side * 0.215}]
        square ndiffc [expr {$x - 0.21}] $yc 0.085
        square ndiffc [expr {$x + 0.21}] $yc 0.085
    }
    set near [expr {$gate_y + $sign * 0.13}]
    iwacx::rect locali [expr {$x - 0.375}] [expr {min($near, $sense_y - 0.085)}] \
        [expr {$x + 0.375}] [expr {max($near, $sense_y + 0.085)}]
    mcon $x $sense_y
    set far [expr {$gate_y - $sign * 0.13}]
    set bitline_y [expr {$gate_y - $sign * 0.5}]
    iwacx::rect locali [expr {$x - 0.375}] [expr {min($far, $bitline_y - 0.085)}] \
        [expr {$x + 0.375}] [expr {max($far, $bitline_y + 0.085)}]
    mcon $x $bitline_y
    via $x $bitline_y
    return $bitline_y
}

proc rom_column::main {} {
    variable width
    variable height
    variable tracks
    variable track_w
    variable rail_w
    variable n_bottom
    variable p_top
    variable well_bottom
    variable line_y
    variable local_vss
    variable row_a
    variable row_b
    iwacx::new_cell rom_column

    # tracks and rails
    dict for {name y} $tracks {
        set half [expr {$name eq "vss" ? $rail_w / 2.0 : $track_w / 2.0}]
        iwacx::rect metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
    }
    set vdd_y [expr {$height - 0.5}]
    iwacx::rect metal1 0 [expr {$vdd_y - $rail_w / 2.0}] $width [expr {$vdd_y + $rail_w / 2.0}]

    # substrate and well taps under the rails
    foreach {type contact y} [list psubdiff psubdiffcont [dict get $tracks vss] \
                                  nsubdiff nsubdiffcont $vdd_y] {
        iwacx::rect $type 0.25 [expr {$y - 0.17}] [expr {$width - 0.25}] [expr {$y + 0.17}]
        for {set x 0.5} {$x < $width - 0.4} {set x [expr {$x + 0.5}]} {
            square $contact $x $y 0.085
            square viali $x $y 0.085
        }
        iwacx::rect locali 0.335 [expr {$y - 0.085}] [expr {$width - 0.335}] [expr {$y + 0.085}]
    }
    iwacx::rect nwell 0 $well_bottom $width [expr {$vdd_y + 0.35}]

    # pass gates, sources on a met1 strap between s0 and s1
    set sense_y 2.5
    set bl0_y [pass 2.0 [dict get $tracks s0] $sense_y 2.75]
    set bl1_y [pass 6.0 [dict get $tracks s1] $sense_y 5.25]
    iwacx::rect metal1 1.82 [expr {$sense_y - 0.13}] 6.18 [expr {$sense_y + 0.13}]

    # device rows; gates and nodes from left to right:
    # sense_b, inverter, supply, forward data, forward clock, q, hold clock,
    # hold data, supply, feedback, qb
    set nodes {sense_b 1.95 supply_a 2.75 q 4.0 supply_b 5.25 qb 6.05}
    set gates {inverter 2.35 forward_data 3.15 forward_clock 3.6 hold_clock 4.4 hold_data 4.85 feedback 5.65}
    dict with nodes {}
    dict with gates {}
    set n_short [expr {$n_bottom + 0.42}]
    set n_tall [expr {$n_bottom + 0.84}]
    set left [expr {$sense_b - 0.145}]
    set right [expr {$qb + 0.145}]
    iwacx::rect ndiff $left $n_bottom $right $n_short
    iwacx::rect ndiff $supply_a $n_bottom $q $n_tall
    iwacx::rect pdiff $left [expr {$p_top - 1.68}] $supply_a $p_top
    iwacx::rect pdiff $supply_a [expr {$p_top - 1.26}] $q $p_top
    iwacx::rect pdiff $q [expr {$p_top - 0.42}] $right $p_top

    # contacts; only the short part of a stepped node is contacted
    set n_span {}
    foreach name {sense_b supply_a q supply_b qb} {
        dict set n_span $name [contacts ndiffc [dict get $nodes $name] $n_bottom $n_short]
    }
    set p_span {}
    foreach {name bottom} [list sense_b [expr {$p_top - 1.68}] supply_a [expr {$p_top - 1.26}] \
                               q [expr {$p_top - 0.42}] supply_b [expr {$p_top - 0.42}] \
                               qb [expr {$p_top - 0.42}]] {
        dict set p_span $name [contacts pdiffc [dict get $nodes $name] $bottom $p_top]
    }

    # shared gates run through both rows, the clock gates split between them
    set gate_low [expr {$n_bottom - 0.13}]
    set gate_high [expr {$p_top + 0.13}]
    foreach x [list $inverter $forward_data $hold_data $feedback] {
        gate $x $gate_low $gate_high
    }
    gate $forward_clock [dict get $tracks clk] [expr {$n_tall + 0.13}]
    gate $hold_clock [dict get $tracks clkb] [expr {$n_short + 0.13}]
    gate $forward_clock $row_a $gate_high
    gate $hold_clock $row_a $gate_high
    foreach {x y} [list $forward_clock [dict get $tracks clk] $hold_clock [dict get $tracks clkb]] {
        gate_pad $x $y
        mcon $x $y
    }
    foreach {x y} [list $inverter $row_a $forward_data $row_b $forward_clock $row_a \
                       $hold_clock $row_a $hold_data $row_b $feedback $row_a] {
        gate_pad $x $y
    }

    # nfet supplies down to a local vss strap, pfet supplies up to the rail
    iwacx::rect metal1 2.6 [expr {$local_vss - 0.15}] 5.4 [expr {$local_vss + 0.15}]
    foreach name {supply_a supply_b} {
        set x [dict get $nodes $name]
        li $x [expr {$local_vss - 0.085}] [lindex [dict get $n_span $name] 1]
        mcon $x $local_vss
        li $x [lindex [dict get $p_span $name] 0] $vdd_y
    }

    # sense_b, q and qb join the rows in li
    foreach name {sense_b q qb} {
        li [dict get $nodes $name] [lindex [dict get $n_span $name] 0] [lindex [dict get $p_span $name] 1]
    }

    # keeper: a long channel across a vertical strip left of the rows
    set keeper_x 0.81
    set keeper_bottom [expr {$p_top - 1.61}]
    iwacx::rect pdiff [expr {$keeper_x - 0.21}] $keeper_bottom [expr {$keeper_x + 0.21}] $p_top
    set keeper_drain [expr {$keeper_bottom + 0.145}]
    set keeper_source [expr {$p_top - 0.145}]
    square pdiffc $keeper_x $keeper_drain 0.085
    square pdiffc $keeper_x $keeper_source 0.085
    set keeper_gate [expr {($keeper_drain + $keeper_source) / 2.0}]
    set keeper_pad 1.345
    iwacx::rect poly [expr {$keeper_x - 0.34}] [expr {$keeper_gate - 0.5}] \
        [expr {$keeper_pad + 0.135}] [expr {$keeper_gate + 0.5}]
    square polycont $keeper_pad $keeper_gate 0.085
    li $keeper_x [expr {[lindex $line_y 3] - 0.085}] [expr {$keeper_drain + 0.165}]
    li $keeper_x [expr {$keeper_source - 0.165}] $vdd_y
    li $keeper_pad [expr {[lindex $line_y 0] - 0.085}] [expr {$keeper_gate + 0.175}]

    # precharge right of the rows, on the top of the p row
    set precharge 7.05
    iwacx::rect pdiff 6.505 [expr {$p_top - 0.42}] 7.595 $p_top
    set precharge_span [contacts pdiffc 7.45 [expr {$p_top - 0.42}] $p_top]
    contacts pdiffc 6.65 [expr {$p_top - 0.42}] $p_top
    li 6.65 [expr {$p_top - 0.3}] $vdd_y
    set precharge_pad 8.0
    gate $precharge $precharge_pad $gate_high
    gate_pad $precharge $precharge_pad

    # gap lines: sense_b and q, clkb and qb, clk, sense
    lassign $line_y line_x line_b line_c line_s
    line 0 $keeper_pad $forward_data
    line 0 $q $feedback
    line 1 3.3 $forward_clock
    line 1 $hold_data $qb
    line 2 $hold_clock $precharge
    line 3 $keeper_x 7.45
    foreach {x y1 y2} [list $inverter $row_a $line_s $forward_data $line_x $row_b \
                           $forward_clock $line_b $row_a $hold_clock $row_a $line_c \
                           $hold_data $line_b $row_b $feedback $line_x $row_a \
                           $precharge $line_c $precharge_pad 7.45 $line_s [lindex $precharge_span 1]] {
        li $x [expr {min($y1, $y2) - 0.085}] [expr {max($y1, $y2) + 0.085}]
    }
    foreach {x y} [list $keeper_pad $line_x $sense_b $line_x $forward_data $line_x $q $line_x \
                       $feedback $line_x $forward_clock $line_b $hold_data $line_b $qb $line_b \
                       $hold_clock $line_c $precharge $line_c $keeper_x $line_s $inverter $line_s \
                       7.45 $line_s] {
        mcon $x $y
    }

    # met2: bitlines from the top edge, q to the bottom edge, risers
    iwacx::rect metal2 1.9 $bl0_y 2.1 $height
    iwacx::rect metal2 5.9 $bl1_y 6.1 $height
    mcon $q 6.05
    via $q 6.05
    iwacx::rect metal2 3.9 0 4.1 6.05
    riser 2.7 $sense_y $line_s
    riser 3.3 [dict get $tracks clkb] $line_b
    riser 4.6 [dict get $tracks vss] $local_vss
    riser 6.5 [dict get $tracks clk] $line_c

    # pins
    dict for {name y} $tracks {
        set half [expr {$name eq "vss" ? $rail_w / 2.0 : $track_w / 2.0}]
        iwacx::pin $name metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
    }
    iwacx::pin vdd metal1 0 [expr {$vdd_y - $rail_w / 2.0}] $width [expr {$vdd_y + $rail_w / 2.0}]
    iwacx::pin bl0 metal2 1.9 [expr {$height - 0.5}] 2.1 $height
    iwacx::pin bl1 metal2 5.9 [expr {$height - 0.5}] 6.1 $height
    iwacx::pin q metal2 3.9 0 4.1 0.5
    return rom_column
}
