# weight rom top: the decoder left of the array, the twelve read columns
# under the array, and below the decoder a stack of the four address
# latches over the clock buffer.  The cells are read from their built gds.
#
# the latches are mirrored, so that the decoder's address and clock tracks
# run straight down between their stripes: each pair of address tracks
# jogs on met2 into its latch's q and qb in the gap above that latch.  The
# latch of A[0] sits level with the columns' select tracks, and met3 lines
# from a via stack left of the first column bring s0, s1, clk and clkb to
# them.  Inputs come in on met3 from the left edge, outputs leave on met2
# at the bottom edge, and vdd and vss run down the left side on met2.

namespace eval rom16x12 {
    variable cells {rom_array rom_decoder rom_alatch rom_clkbuf rom_column}
    variable bits 12
    variable left 0.5
    variable line 0.32
    # gaps under the decoder, above the two jogging latches and above the
    # clock buffer
    variable top_gap 0.8
    variable jog_gap 1.25
    variable buffer_gap 0.8
    variable latch_gap_min 0.3
    # latch inputs enter this far above the latch's bottom edge
    variable port_y 0.8
    variable buffer_port_y 2.9
}

proc rom16x12::read_cell {cell} {
    set dir [expr {[info exists ::env(GDS_DIR)] ? $::env(GDS_DIR) : "build/gds"}]
    set path [file join $dir $cell.gds]
    if {![file isfile $path]} {
        error "$path not found; make builds it before rom16x12"
    }
    gds read $path
}

proc rom16x12::size {cell} {
    load $cell -silent
    select top cell
    lassign [lmap v [box values] {magic::i2u $v}] x1 y1 x2 y2
    select clear
    if {abs($x1) > 1e-6 || abs($y1) > 1e-6} {
        error "$cell does not start at its origin"
    }
    return [list [expr {round($x2 * 1000) / 1000.0}] [expr {round($y2 * 1000) / 1000.0}]]
}

# box of a labelled pin of a cell, {x1 y1 x2 y2} in um
proc rom16x12::pin_box {cell name} {
    load $cell -silent
    select top cell
    findlabel $name
    select clear
    lmap v [box values] {expr {round([magic::i2u $v] * 1000) / 1000.0}}
}

proc rom16x12::pin_x {cell name} {
    lassign [pin_box $cell $name] x1 - x2
    expr {($x1 + $x2) / 2.0}
}

proc rom16x12::pin_y {cell name} {
    lassign [pin_box $cell $name] - y1 - y2
    expr {($y1 + $y2) / 2.0}
}

proc rom16x12::vertical {layer x y1 y2 {width 0.32}} {
    iwacx::rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] \
        [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

proc rom16x12::horizontal {layer x1 x2 y {width 0.32}} {
    iwacx::rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] \
        [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]
}

# via2 that fits on a 0.32 um met2 stripe, with a met3 pad
proc rom16x12::via2 {x y} {
    iwacx::rect metal2 [expr {$x - 0.16}] [expr {$y - 0.23}] [expr {$x + 0.16}] [expr {$y + 0.23}]
    iwacx::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    iwacx::rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# via1 that fits on a 0.3 um met1 rail
proc rom16x12::via1 {x y} {
    iwacx::rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    iwacx::rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    iwacx::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# met3 line from a via2 at (x1, y) to one at (x2, y)
proc rom16x12::met3_link {x1 x2 y} {
    via2 $x1 $y
    via2 $x2 $y
    horizontal metal3 $x1 $x2 $y 0.34
}

# met2 from a track ending at y_top down to a stripe starting at y_bottom,
# with a horizontal jog at y_jog
proc rom16x12::jog {x_from x_to y_top y_jog y_bottom} {
    vertical metal2 $x_from [expr {$y_jog - 0.16}] $y_top
    horizontal metal2 [expr {min($x_from, $x_to) - 0.16}] [expr {max($x_from, $x_to) + 0.16}] $y_jog
    vertical metal2 $x_to $y_bottom [expr {$y_jog + 0.16}]
}

# every track that passes a stripe keeps 0.14 um of met2 between them
proc rom16x12::clear {what tracks stripes} {
    foreach track $tracks {
        foreach stripe $stripes {
            if {abs($track - $stripe) < 0.32 + 0.14 - 1e-6} {
                error [format "%s: track at %.3f passes a stripe at %.3f" $what $track $stripe]
            }
        }
    }
}

proc rom16x12::main {} {
    variable cells
    variable bits
    variable left
    variable top_gap
    variable jog_gap
    variable buffer_gap
    variable latch_gap_min
    variable port_y
    variable buffer_port_y
    foreach cell $cells {
        read_cell $cell
    }

    lassign [size rom_array] array_w array_h
    lassign [size rom_decoder] decoder_w decoder_h
    lassign [size rom_alatch] latch_w latch_h
    lassign [size rom_clkbuf] buffer_w buffer_h
    lassign [size rom_column] column_w column_h
    if {$bits * $column_w != $array_w} {
        error "$bits columns of $column_w um do not fill the array's $array_w um"
    }

    # pins of the cells, local x and y
    set track {}
    foreach name {a1 a1b a2 a2b a3 a3b clk vss} {
        dict set track $name [pin_x rom_decoder $name]
    }
    set latch {}
    foreach name {d clk clkb q qb} {
        dict set latch $name [expr {$latch_w - [pin_x rom_alatch $name]}]
    }
    set buffer {}
    foreach name {clk clkb clkp} {
        dict set buffer $name [pin_x rom_clkbuf $name]
    }
    set column {}
    foreach name {s0 s1 clk clkb} {
        dict set column $name [pin_y rom_column $name]
    }
    lassign [pin_box rom_column vss] - vss_y1 - vss_y2
    lassign [pin_box rom_column vdd] - vdd_y1 - vdd_y2
    set column_q [pin_x rom_column q]
    set array_clk [pin_y rom_array clk]
    set array_vdd [pin_y rom_array vdd]

    # floorplan: x
    set x_decoder $left
    set x_array [expr {$x_decoder + $decoder_w}]
    set dx [dict map {name x} $track {expr {$x_decoder + $x}}]
    # a2 passes the mirrored latch's qb at the least met2 spacing plus 0.01
    set x_latch [expr {[dict get $dx a2] - [dict get $latch qb] - 0.47}]
    set lx [dict map {name x} $latch {expr {$x_latch + $x}}]
    set x_buffer [expr {[dict get $lx clk] - [dict get $buffer clk]}]
    set bx [dict map {name x} $buffer {expr {$x_buffer + $x}}]
    set x_vdd [expr {$x_latch + 0.02}]
    set x_vss [dict get $dx vss]
    set x_channel [expr {$x_array - 0.9}]
    if {$x_channel - 0.25 < $x_latch + $latch_w + 0.14} {
        error "no room for the via stack between the latches and the columns"
    }
    clear "latch" [dict values [dict filter $dx key a2* a3* clk vss]] [dict values $lx]
    clear "latch" [list $x_vdd] [dict values $lx]
    clear "first latch" [list [dict get $dx a1]] [list [dict get $lx q] [dict get $lx qb]]
    clear "clock buffer" [list $x_vdd $x_vss] [dict values $bx]

    # floorplan: y from the array's bottom edge; the latch of A[0] shares
    # its vss rail with the columns' vss track
    set column_y [expr {-$column_h}]
    set y_latch1 [expr {-$top_gap - $latch_h}]
    set y_latch0 [expr {$column_y + $vss_y1}]
    if {$y_latch1 - ($y_latch0 + $latch_h) < $latch_gap_min} {
        error "a column of $column_h um leaves no room for the latch of A\[1\] over that of A\[0\]"
    }
    set y_latch2 [expr {$y_latch0 - $jog_gap - $latch_h}]
    set y_latch3 [expr {$y_latch2 - $jog_gap - $latch_h}]
    set y_buffer [expr {$y_latch3 - $buffer_gap - $buffer_h}]
    set shift [expr {-$y_buffer}]
    foreach name {column_y y_latch1 y_latch0 y_latch2 y_latch3 y_buffer} {
        set $name [expr {[set $name] + $shift}]
    }
    set y_array $shift
    set top [expr {$y_array + $array_h}]

    # cells
    iwacx::new_cell rom16x12
    iwacx::place rom_decoder decoder $x_decoder $y_array
    iwacx::place rom_array array $x_array $y_array
    for {set b 0} {$b < $bits} {incr b} {
        iwacx::place rom_column column_$b [expr {$x_array + $b * $column_w}] $column_y
    }
    foreach k {0 1 2 3} {
        set y [set y_latch$k]
        iwacx::place rom_alatch latch_$k $x_latch $y
        select cell latch_$k
        sideways
        select clear
        set latch_y($k) $y
    }
    iwacx::place rom_clkbuf buffer $x_buffer $y_buffer

    # a1 and a1b into the first latch, in the gap under the decoder
    set latch_top [expr {$y_latch1 + $latch_h}]
    jog [dict get $dx a1] [dict get $lx q] $y_array [expr {($y_array + $latch_top) / 2.0}] $latch_top
    iwacx::rect metal2 [expr {min([dict get $dx a1b], [dict get $lx qb]) - 0.16}] $latch_top \
        [expr {max([dict get $dx a1b], [dict get $lx qb]) + 0.16}] $y_array

    # a2 and a3 pairs jog into their latches above them
    foreach bit {2 3} upper {0 2} {
        set y_gap [expr {$latch_y($upper)}]
        set latch_top [expr {$latch_y($bit) + $latch_h}]
        jog [dict get $dx a$bit] [dict get $lx q] $y_array [expr {$y_gap - 0.35}] $latch_top
        jog [dict get $dx a${bit}b] [dict get $lx qb] $y_array [expr {$y_gap - 0.85}] $latch_top
    }

    # latch clocks: clk straight down into the buffer's input, clkb over to
    # the buffer's output
    set latch_top [expr {$y_latch1 + $latch_h}]
    set buffer_top [expr {$y_buffer + $buffer_h}]
    vertical metal2 [dict get $lx clk] $buffer_top $latch_top
    vertical metal2 [dict get $lx clkb] $y_latch3 $latch_top
    iwacx::rect metal2 [expr {min([dict get $lx clkb], [dict get $bx clkb]) - 0.16}] $buffer_top \
        [expr {max([dict get $lx clkb], [dict get $bx clkb]) + 0.16}] $y_latch3

    # clkp: from the buffer over to the decoder's clk track, which carries
    # it up to the array and, at the columns' clk track, over to them
    set y_clkp [expr {($buffer_top + $y_latch3) / 2.0}]
    vertical metal2 [dict get $dx clk] [expr {$y_clkp + 0.2}] $y_array
    vertical metal2 [dict get $bx clkp] $buffer_top [expr {$y_clkp - 0.2}]
    met3_link [dict get $dx clk] [dict get $bx clkp] $y_clkp
    set y_clock [expr {$y_array + $array_clk}]
    vertical metal2 [dict get $dx clk] [expr {$y_array + $decoder_h}] [expr {$y_clock + 0.16}]
    via1 [dict get $dx clk] $y_clock
    horizontal metal1 [expr {[dict get $dx clk] - 0.16}] [expr {$x_array + 0.5}] $y_clock 0.5

    # s0, s1, clk and clkb to the columns: met1 from the first column to a
    # via stack, met3 over to the latch of A[0], the decoder's clk track and
    # the latches' clkb
    foreach {name x} [list s0 [dict get $lx qb] s1 [dict get $lx q] clk [dict get $dx clk] clkb [dict get $lx clkb]] {
        set y [expr {$column_y + [dict get $column $name]}]
        horizontal metal1 $x_channel $x_array $y 0.34
        iwacx::stack $x_channel $y 1 3
        via2 $x [expr {$y}]
        horizontal metal3 $x $x_channel $y 0.34
    }

    # supplies: vss down the decoder's vss track, vdd on a track over the
    # latches' left edge, both to the bottom edge
    vertical metal2 $x_vss 0 $y_array
    vertical metal2 $x_vdd 0 [expr {$y_array + $array_vdd + 0.16}]
    foreach k {0 1 2 3} {
        via1 $x_vss [expr {$latch_y($k) + 0.15}]
        via1 $x_vdd [expr {$latch_y($k) + $latch_h - 0.15}]
    }
    iwacx::rect metal1 [expr {$x_vss - 0.16}] $y_buffer $x_buffer [expr {$y_buffer + 0.3}]
    iwacx::rect metal1 [expr {$x_vdd - 0.16}] [expr {$buffer_top - 0.3}] $x_buffer $buffer_top
    via1 $x_vss [expr {$y_buffer + 0.16}]
    via1 $x_vdd [expr {$buffer_top - 0.16}]

    # the decoder's vdd rails lie between row pairs, its vss rails under
    # the array's even rows, whose vss rails reach its left edge
    set rows [expr {int(round($decoder_h / 4.0))}]
    for {set k 1} {$k < $rows} {incr k 2} {
        via1 $x_vdd [expr {$y_array + 4.0 * $k}]
    }
    for {set k 0} {$k < $rows} {incr k 2} {
        set y [expr {$y_array + 4.0 * $k}]
        iwacx::rect metal1 [expr {$x_array - 0.6}] [expr {$y + 0.05}] [expr {$x_array + 0.5}] [expr {$y + 0.55}]
    }
    set y_power [expr {$y_array + $array_vdd}]
    via1 $x_vdd $y_power
    horizontal metal1 [expr {$x_vdd - 0.16}] [expr {$x_array + 0.5}] $y_power 0.5

    # the columns' vdd track meets the first latch's vdd rail, their vss
    # track the vss rail of the latch of A[0]
    set x_edge [expr {$x_latch + $latch_w}]
    iwacx::rect metal1 $x_edge [expr {min($column_y + $vdd_y1, $y_latch1 + $latch_h - 0.3)}] \
        $x_array [expr {max($column_y + $vdd_y2, $y_latch1 + $latch_h)}]
    iwacx::rect metal1 $x_edge [expr {min($column_y + $vss_y1, $y_latch0)}] \
        $x_array [expr {max($column_y + $vss_y2, $y_latch0 + 0.3)}]

    # ports: inputs on met3 at the left edge, outputs and supplies on met2
    # at the bottom edge
    foreach k {0 1 2 3} {
        set y [expr {$latch_y($k) + $port_y}]
        via2 [dict get $lx d] $y
        horizontal metal3 0 [dict get $lx d] $y 0.34
        iwacx::pin a\[$k\] metal3 0 [expr {$y - 0.17}] 0.5 [expr {$y + 0.17}]
    }
    set y [expr {$y_buffer + $buffer_port_y}]
    via2 [dict get $bx clk] $y
    horizontal metal3 0 [dict get $bx clk] $y 0.34
    iwacx::pin clk metal3 0 [expr {$y - 0.17}] 0.5 [expr {$y + 0.17}]
    for {set b 0} {$b < $bits} {incr b} {
        set x [expr {$x_array + $b * $column_w + $column_q}]
        vertical metal2 $x 0 $column_y
        iwacx::pin q\[$b\] metal2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] 0.5
    }
    iwacx::pin vdd metal2 [expr {$x_vdd - 0.16}] 0 [expr {$x_vdd + 0.16}] 0.5
    iwacx::pin vss metal2 [expr {$x_vss - 0.16}] 0 [expr {$x_vss + 0.16}] 0.5
    return rom16x12
}
