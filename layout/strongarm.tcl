# strongarm comparator: the clocked tail, diff_pair upright on the axis,
# and above them guard_n around two halves of the latch, the left half the
# mirror of the right; guard_p around all
#
# the right half's nets are xn, ln, lp on its latch gates, and outn.  What
# crosses the axis is drawn in the block: the latch gates at y1 and y2, the
# nand gates on met3 at out_a and out_b, and clk on met3 up the axis.

namespace eval strongarm {
    variable width 4.7
    variable height 12.8
    variable y0 3.71
    variable y1 4.11
    variable y2 4.65
    variable y3 5.05
    variable clk_y 7.03
    variable out_x 3.02
    variable other_x 4.2
    variable out_a 10.95
    variable out_b 11.75
    variable gap 0.3
    variable ring_p 0.7
    variable ring_n 0.9
}

# via1 with the least metal, for contact columns 0.48 um apart
proc strongarm::via {x y} {
    iwacx::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    iwacx::rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    iwacx::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# the same, long along x, for a 0.26 um met1 line
proc strongarm::via_x {x y} {
    iwacx::rect metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    iwacx::rect metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    iwacx::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc strongarm::mcon {x y} {
    iwacx::rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    iwacx::rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    iwacx::rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# poly contact with li running along x
proc strongarm::polycont {x y} {
    iwacx::rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    iwacx::rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    iwacx::rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# p tap rail along x with met1 over it
proc strongarm::rail {x1 x2 y} {
    iwacx::rect psubdiff [expr {$x1 + 0.2}] [expr {$y + 0.13}] [expr {$x2 - 0.2}] [expr {$y + 0.47}]
    set count [expr {int(($x2 - $x1 - 0.8) / 0.5) + 1}]
    set first [expr {($x1 + $x2) / 2.0 - 0.25 * ($count - 1)}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$first + 0.5 * $i}]
        iwacx::rect psubdiffcont [expr {$x - 0.085}] [expr {$y + 0.215}] [expr {$x + 0.085}] [expr {$y + 0.385}]
        iwacx::rect viali [expr {$x - 0.085}] [expr {$y + 0.215}] [expr {$x + 0.085}] [expr {$y + 0.385}]
    }
    iwacx::rect locali [expr {$first - 0.165}] [expr {$y + 0.215}] \
        [expr {$first + 0.5 * ($count - 1) + 0.165}] [expr {$y + 0.385}]
    iwacx::rect metal1 $x1 $y $x2 [expr {$y + 0.6}]
}

proc strongarm::column {x y1 y2} {
    iwacx::rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# the right half, its axis edge at x = 0
proc strongarm::half {name} {
    variable width
    variable height
    variable y1
    variable y2
    variable out_x
    variable other_x
    iwacx::new_cell $name

    # devices
    set core_n [iwacx::fet nfet core_n 1.0 2.25 2.0 2 top 0.3]
    set core_p [iwacx::fet pfet core_p 1.0 6.01 1.0 2]
    set reset_p [iwacx::fet pfet reset_p 2.26 6.01 1.0 1 top]
    set buffer_p [iwacx::fet pfet buffer_p 1.93 8.42 0.84 2]
    set nand_p [iwacx::fet pfet nand_p 3.5 8.42 0.84 2]
    set buffer_n [iwacx::fet nfet buffer_n 1.93 11.02 0.42 2]
    set nand_n [iwacx::fet nfet nand_n 3.5 11.02 0.84 2]

    # rails, vdd band and well
    rail 0 $width 0
    rail 0 $width [expr {$height - 0.6}]
    iwacx::rect metal1 0.39 7.42 $width 7.82
    iwacx::rect nwell 0 4.5 $width 9.6

    # latch nfets: x to the band below, l up to the pfets
    lassign [dict get $core_n columns] x_a l_n x_b
    column $x_a 0.78 1.31
    column $x_b 0.78 1.31
    lassign [dict get $core_p columns] vdd_a l_p vdd_b
    lassign [dict get $reset_p columns] vdd_c x_p
    iwacx::rect metal1 [expr {$x_a - 0.115}] 0.78 [expr {$x_p + 0.13}] 1.08
    via 1.5 0.93
    via $x_p 0.93
    iwacx::rect metal2 [expr {$x_p - 0.13}] 0.75 [expr {$x_p + 0.13}] 6.19
    via $x_p 6.01
    column $l_n 3.19 5.57

    # latch gates: one bar over the nfets, a line up to the pfet's contact,
    # and the contacts at y1 and y2 that the block uses across the axis
    lassign [dict get $core_n gates] g_a g_b
    set g_p [lindex [dict get $core_p gates] 0]
    iwacx::rect poly [expr {$g_a - 0.15}] 3.35 [expr {$g_b + 0.165}] 3.735
    iwacx::rect poly [expr {$g_p - 0.075}] 3.735 [expr {$g_p + 0.075}] 5.1
    foreach y [list $y1 $y2] {
        polycont $g_p $y
        iwacx::rect locali 0.235 [expr {$y - 0.085}] $g_p [expr {$y + 0.085}]
    }

    # l on met2 up to the buffer
    via $l_n 5.2
    iwacx::rect metal2 [expr {$l_n - 0.13}] 5.02 [expr {$l_n + 0.13}] 10.315

    # clk gates: a bar over the pfets out to the axis; no clk contact lies
    # below the pfets, near the latch gates
    set g_d [lindex [dict get $reset_p gates] 0]
    iwacx::rect poly 0 6.865 [expr {$g_d + 0.165}] 7.195
    column $vdd_a 6.45 7.42
    column $vdd_b 6.45 7.42
    column $vdd_c 6.45 7.42

    # buffer and nand pfets to the vdd band
    lassign [dict get $buffer_p columns] bn - sn
    column [lindex [dict get $buffer_p columns] 1] 7.82 8.06
    lassign [dict get $nand_p columns] vdd_c out_p vdd_d
    column $vdd_c 7.82 8.06
    column $vdd_d 7.82 8.06

    # buffer and nand nfets to the top rail
    set rail_y [expr {$height - 0.6}]
    column [lindex [dict get $buffer_n columns] 1] 11.17 $rail_y
    lassign [dict get $nand_n columns] out_n - vss_n
    column $vss_n 11.38 $rail_y

    # gate lines between the pfets and the nfets
    lassign [dict get $buffer_p gates] g_l g_bn
    lassign [dict get $nand_p gates] g_sn g_other
    iwacx::rect poly [expr {$g_l - 0.075}] 8.84 [expr {$g_l + 0.075}] 10.655
    iwacx::rect poly [expr {$g_bn - 0.075}] 9.325 [expr {$g_bn + 0.075}] 10.81
    iwacx::rect poly [expr {$g_sn - 0.075}] 8.84 [expr {$g_sn + 0.075}] 10.445
    iwacx::rect poly [expr {$g_other - 0.075}] 9.325 [expr {$g_other + 0.075}] 10.6

    # buffer drains
    column $bn 8.78 10.87
    column $sn 8.78 10.87

    # nand output: pfet drain to nfet drain, then up on met2
    column $out_p 8.78 9.83
    iwacx::rect metal1 [expr {$out_n - 0.115}] 9.57 [expr {$out_p + 0.115}] 9.83
    column $out_n 9.57 10.66
    via $out_n 10.3
    iwacx::rect metal2 [expr {$out_x - 0.13}] 10.12 [expr {$out_x + 0.13}] $height

    # bn to the second gate, l to the first, sn to the nand
    iwacx::rect locali [expr {$g_bn - 0.085}] 9.16 [expr {$g_bn + 0.085}] 9.835
    iwacx::rect locali [expr {$bn - 0.08}] 9.665 [expr {$g_bn + 0.085}] 9.835
    mcon $bn 9.75
    iwacx::rect locali [expr {$g_l - 0.085}] 10.05 [expr {$g_l + 0.085}] 10.49
    iwacx::rect locali [expr {$l_n - 0.165}] 10.05 [expr {$g_l + 0.085}] 10.22
    mcon $l_n 10.135
    via $l_n 10.135
    iwacx::rect locali [expr {$sn - 0.165}] 10.195 [expr {$g_sn + 0.085}] 10.365
    mcon $sn 10.28

    # the other half's output lands on the nand's second gate
    iwacx::rect locali [expr {$g_other - 0.085}] 9.075 [expr {$other_x + 0.165}] 9.245
    mcon $other_x 9.16
    via $other_x 9.25
    iwacx::rect metal2 [expr {$other_x - 0.13}] 9.07 [expr {$other_x + 0.13}] 12.0
    return $name
}

proc strongarm::directions {} {
    return {inp input analog inn input analog clk input signal outp output signal outn output signal
        vdd inout power vss inout ground}
}

proc strongarm::place_turned {cell inst x y turn} {
    iwacx::place $cell $inst 0 0
    select cell $inst
    if {$turn eq "sideways"} {
        sideways
    } else {
        clockwise $turn
    }
    lassign [lmap v [select bbox] {magic::i2u $v}] x1 y1
    move e [format %.3f [expr {$x - $x1}]]um
    move n [format %.3f [expr {$y - $y1}]]um
    select clear
}

proc strongarm::draw {name} {
    variable width
    variable height
    variable y0
    variable y1
    variable y2
    variable y3
    variable clk_y
    variable out_x
    variable other_x
    variable out_a
    variable out_b
    variable gap
    variable ring_p
    variable ring_n

    # cells; the pair's taps lie 0.14 um inside its row's ends
    set pair [diff_pair::draw diff_pair 4 0.5 8]
    set pair_half [expr {[dict get $pair axis] - 0.3}]
    set pair_len [expr {[dict get $pair width] - 0.28}]
    lassign [dict get $pair lines] line_start line_end
    lassign [dict get $pair drain] drain_low drain_high
    half ${name}_half

    # floorplan, the axis at x0
    set ring_w [expr {2 * ($width + $gap + $ring_n)}]
    set inner_w [expr {max($ring_w, 2 * $pair_half) + 2 * $gap}]
    set block_w [expr {$inner_w + 2 * $ring_p}]
    set x0 [expr {$block_w / 2.0}]
    set tail_y [expr {$ring_p + $gap + 2.2}]
    set pair_y [expr {$tail_y + 1.5}]
    set ring_y [expr {$pair_y + $pair_len + $gap}]
    set half_y [expr {$ring_y + $ring_n + $gap}]
    set ring_h [expr {$height + 2 * ($gap + $ring_n)}]
    set inner_h [expr {$ring_y + $ring_h + $gap - $ring_p}]
    set block_h [expr {$inner_h + 2 * $ring_p}]
    guard_n::draw ${name}_guard_n [expr {2 * ($width + $gap)}] [expr {$height + 2 * $gap}]
    guard_p::draw ${name}_guard_p $inner_w $inner_h

    iwacx::new_cell $name
    iwacx::place ${name}_guard_p guard_p 0 0
    iwacx::place ${name}_guard_n guard_n [expr {$x0 - $ring_w / 2.0}] $ring_y
    place_turned diff_pair pair [expr {$x0 - $pair_half}] $pair_y 270
    iwacx::place ${name}_half right $x0 $half_y
    place_turned ${name}_half left [expr {$x0 - $width}] $half_y sideways

    # tail: two fingers mirrored about the axis, clk below them
    set tail_l [iwacx::fet nfet tail_left [expr {$x0 - 0.5}] $tail_y 2.0 1 bottom]
    set tail_r [iwacx::fet nfet tail_right [expr {$x0 + 0.5}] $tail_y 2.0 1 bottom]
    set clk_low [iwacx::gate_bar [list $tail_l $tail_r] $tail_y 1.0 bottom $x0]
    foreach column [list [lindex [dict get $tail_l columns] 0] [lindex [dict get $tail_r columns] 1]] {
        column $column $ring_p [expr {$tail_y - 0.94}]
    }
    iwacx::rect metal1 [expr {$x0 - 0.395}] [expr {$tail_y - 0.94}] [expr {$x0 + 0.395}] [expr {$tail_y + 0.94}]
    foreach dy {-0.5 0 0.5} {
        iwacx::via via1 $x0 [expr {$tail_y + $dy}]
    }

    # pair: tail strap down to the tail, drains up to the halves
    set row_start [expr {$pair_y - 0.14}]
    set strap [dict get $pair strap]
    iwacx::rect metal2 [expr {$x0 - $strap}] [expr {$tail_y - 0.75}] [expr {$x0 + $strap}] \
        [expr {$row_start + $line_start + 0.5}]
    foreach sign {-1 1} {
        set x1 [expr {$x0 + $sign * $drain_low}]
        set x2 [expr {$x0 + $sign * $drain_high}]
        iwacx::rect metal2 [expr {min($x1, $x2)}] [expr {$row_start + $line_end - 0.5}] \
            [expr {max($x1, $x2)}] [expr {$half_y + 1.11}]
    }

    # inputs at the centre of the row, out to the block edges on met2
    set input_y [expr {$row_start + [dict get $pair centre]}]
    set bar [dict get $pair bar]
    iwacx::via via1 [expr {$x0 - $bar}] $input_y
    iwacx::via via1 [expr {$x0 + $bar}] $input_y
    iwacx::rect metal2 0 [expr {$input_y - 0.25}] [expr {$x0 - $bar}] [expr {$input_y + 0.25}]
    iwacx::rect metal2 [expr {$x0 + $bar}] [expr {$input_y - 0.25}] $block_w [expr {$input_y + 0.25}]

    # pair taps to guard_p
    foreach y [list $pair_y [expr {$pair_y + $pair_len - 0.42}]] {
        iwacx::rect metal1 $ring_p [expr {$y + 0.03}] [expr {$x0 - $pair_half + 0.3}] [expr {$y + 0.39}]
        iwacx::rect metal1 [expr {$x0 + $pair_half - 0.3}] [expr {$y + 0.03}] [expr {$block_w - $ring_p}] [expr {$y + 0.39}]
    }

    # latch gates across the axis, lp at y1 and ln at y2, between two vss
    # shields fed by a met2 spine under clk.  Without the shields lp and ln
    # couple unequally to xp, xn and clk, which offsets the extracted cell.
    foreach y [list $y0 $y3] {
        set y [expr {$half_y + $y}]
        iwacx::rect metal1 [expr {$x0 - 0.72}] [expr {$y - 0.13}] [expr {$x0 + 0.72}] [expr {$y + 0.13}]
        via_x $x0 $y
    }
    iwacx::via via1 $x0 [expr {$half_y + 0.3}]
    iwacx::rect metal2 [expr {$x0 - 0.25}] [expr {$half_y + 0.05}] [expr {$x0 + 0.25}] [expr {$half_y + $y3 + 0.13}]
    set y [expr {$half_y + $y1}]
    iwacx::rect metal1 [expr {$x0 - 1.115}] [expr {$y - 0.13}] [expr {$x0 + 0.545}] [expr {$y + 0.13}]
    mcon [expr {$x0 + 0.4}] $y
    set y [expr {$half_y + $y2}]
    iwacx::rect metal1 [expr {$x0 - 0.545}] [expr {$y - 0.13}] [expr {$x0 + 1.115}] [expr {$y + 0.13}]
    mcon [expr {$x0 - 0.4}] $y

    # clk up the axis from the tail's gates to the reset pfets' gates
    set y [expr {$half_y + $clk_y}]
    strongarm::polycont $x0 $y
    iwacx::rect locali [expr {$x0 - 0.165}] [expr {$y - 0.165}] [expr {$x0 + 0.165}] [expr {$y + 0.165}]
    iwacx::rect viali [expr {$x0 - 0.085}] [expr {$y - 0.085}] [expr {$x0 + 0.085}] [expr {$y + 0.085}]
    iwacx::via via1 $x0 $y
    iwacx::via via2 $x0 $y
    iwacx::via via2 $x0 $clk_low
    iwacx::rect metal3 [expr {$x0 - 0.2}] 0 [expr {$x0 + 0.2}] [expr {$y + 0.2}]

    # nand gates across the axis on met3: outn at out_a, outp at out_b
    foreach {sign y} [list 1 $out_a -1 $out_b] {
        set y [expr {$half_y + $y}]
        set from [expr {$x0 + $sign * $out_x}]
        set to [expr {$x0 - $sign * $other_x}]
        iwacx::via via2 $from $y
        iwacx::via via2 $to $y
        iwacx::rect metal3 [expr {min($from, $to) - 0.2}] [expr {$y - 0.2}] [expr {max($from, $to) + 0.2}] [expr {$y + 0.2}]
    }

    # outputs up to the top edge
    foreach sign {-1 1} {
        set x [expr {$x0 + $sign * $out_x}]
        iwacx::rect metal2 [expr {$x - 0.13}] [expr {$half_y + $height - 0.1}] [expr {$x + 0.13}] $block_h
    }

    # halves: well to guard_n, vdd band to guard_n, vss rails to guard_p
    set edge [expr {$width + $gap + 0.1}]
    iwacx::rect nwell [expr {$x0 - $edge}] [expr {$half_y + 4.5}] [expr {$x0 + $edge}] [expr {$half_y + 9.6}]
    iwacx::rect metal1 [expr {$x0 - $edge}] [expr {$half_y + 7.42}] [expr {$x0 + $edge}] [expr {$half_y + 7.82}]
    set guard_x [expr {$block_w / 2.0 - $ring_p / 2.0}]
    foreach sign {-1 1} {
        foreach y [list 0.3 [expr {$height - 0.3}]] {
            set y [expr {$half_y + $y}]
            set x1 [expr {$x0 + $sign * ($width - 0.3)}]
            set x2 [expr {$x0 + $sign * $guard_x}]
            iwacx::via via1 $x1 $y
            iwacx::via via1 $x2 $y
            iwacx::rect metal2 [expr {min($x1, $x2)}] [expr {$y - 0.25}] [expr {max($x1, $x2)}] [expr {$y + 0.25}]
        }
    }

    # pins
    iwacx::pin inp metal2 0 [expr {$input_y - 0.25}] 0.5 [expr {$input_y + 0.25}]
    iwacx::pin inn metal2 [expr {$block_w - 0.5}] [expr {$input_y - 0.25}] $block_w [expr {$input_y + 0.25}]
    iwacx::pin clk metal3 [expr {$x0 - 0.2}] 0 [expr {$x0 + 0.2}] 0.5
    iwacx::pin outp metal2 [expr {$x0 - $out_x - 0.13}] [expr {$block_h - 0.5}] [expr {$x0 - $out_x + 0.13}] $block_h
    iwacx::pin outn metal2 [expr {$x0 + $out_x - 0.13}] [expr {$block_h - 0.5}] [expr {$x0 + $out_x + 0.13}] $block_h
    set y [expr {$ring_y + $ring_h - $ring_n / 2.0}]
    iwacx::rect metal1 [expr {$x0 - 0.25}] [expr {$y - 0.25}] [expr {$x0 + 0.25}] [expr {$y + 0.25}]
    iwacx::pin vdd metal1 [expr {$x0 - 0.25}] [expr {$y - 0.25}] [expr {$x0 + 0.25}] [expr {$y + 0.25}]
    iwacx::rect metal1 0 [expr {$ring_p + 1.0}] $ring_p [expr {$ring_p + 1.5}]
    iwacx::pin vss metal1 0 [expr {$ring_p + 1.0}] $ring_p [expr {$ring_p + 1.5}]
    return [list $block_w $block_h]
}

proc strongarm::main {} {
    draw strongarm
}
