# wordline decoder: per row a nand of three address lines and clk, and an
# inverter onto wl[i]; rows are flipped in turn so that neighbours share
# rails.  The address tracks run on met2 over the nand gates, and each row
# takes the true or the complement track of a bit through a met1 jumper.

namespace eval rom_decoder {
    variable width 10.8
    variable rows 8
    # nand gates a1 a2 a3 clk; each bit's true track lies 0.3 um left of
    # its gate and the complement 0.3 um right of it
    variable gates {2.4 3.6 4.8 6.0}
    variable supply {vss 0.51 vdd 1.2}
    variable nand_n 1.0
    variable nand_p 0.84
    variable inverter_n 0.6
    variable inverter_p 1.0
}

proc rom_decoder::tracks {} {
    variable gates
    set x {}
    foreach bit {1 2 3} gate [lrange $gates 0 2] {
        lappend x a$bit [expr {$gate - 0.3}] a${bit}b [expr {$gate + 0.3}]
    }
    lappend x clk [lindex $gates 3]
    return $x
}

proc rom_decoder::row {index} {
    variable width
    variable gates
    variable nand_n
    variable nand_p
    variable inverter_n
    variable inverter_p
    variable rows
    rom_row::place [expr {4.0 * $index}] [expr {$index % 2}] \
        [expr {$index == 0 || $index == $rows - 1}] 0
    rom_row::rails 0 [expr {$width - 0.5}]
    rom_row::well 0.1 [expr {$width - 0.5}]
    rom_row::taps 0.51

    # nand: series nfets from vss on the left, parallel pfets
    set first [lindex $gates 0]
    set last [lindex $gates end]
    set left [expr {$first - 0.3}]
    set out [expr {$last + 0.45}]
    rom_row::diff n $left $out $nand_n
    rom_row::diff p $left $out $nand_p
    rom_row::tie n $left $nand_n
    foreach gate $gates {
        rom_row::gate_span $gate {n p} $nand_n $nand_p
        rom_row::polycont $gate 2.0
        rom_row::mcon $gate 2.0
    }
    set columns [list $left]
    foreach a [lrange $gates 0 end-1] b [lrange $gates 1 end] {
        lappend columns [expr {($a + $b) / 2.0}]
    }
    lappend columns $out
    lassign [rom_row::diff_y p $nand_p] p_low p_high
    set strap_y [expr {($p_low + $p_high) / 2.0}]
    foreach x $columns kind {out vdd out vdd out} {
        if {$kind eq "vdd"} {
            rom_row::tie p $x $nand_p
        } elseif {$x == $out} {
            rom_row::joined $x $nand_n $nand_p
            rom_row::mcon $x $strap_y
        } else {
            rom_row::contact p $x $nand_p
            rom_row::mcon $x $strap_y
        }
    }
    rom_row::line $left $out $strap_y

    # address jumpers: bit k of the row takes ak when set, akb when clear
    foreach bit {0 1 2} gate [lrange $gates 0 2] {
        set track [expr {($index >> $bit) & 1 ? $gate - 0.3 : $gate + 0.3}]
        rom_row::via $track 2.0
        rom_row::line $track $gate 2.0
    }
    rom_row::via $last 2.0

    # wordline inverter, four fingers between rail columns
    set input [expr {$out + 0.55}]
    set start [expr {$input + 0.5}]
    set fingers 4
    set stop [expr {$start + 0.6 * $fingers}]
    rom_row::diff n $start $stop $inverter_n
    rom_row::diff p $start $stop $inverter_p
    for {set i 0} {$i <= $fingers} {incr i} {
        set x [expr {$start + 0.6 * $i}]
        if {$i % 2 == 0} {
            rom_row::tie n $x $inverter_n
            rom_row::tie p $x $inverter_p
        } else {
            rom_row::joined $x $inverter_n $inverter_p
            rom_row::mcon $x 2.0 0.29 0.5
        }
        if {$i < $fingers} {
            rom_row::gate_span [expr {$x + 0.3}] {n p} $inverter_n $inverter_p
        }
    }
    rom_row::rect poly [expr {$input - 0.165}] 1.85 [expr {$stop - 0.225}] 2.15
    rom_row::polycont $input 2.0
    rom_row::rect locali $out 1.915 $input 2.085
    rom_row::rect metal1 [expr {$start + 0.455}] 1.75 $width 2.25
}

proc rom_decoder::main {} {
    variable width
    variable rows
    variable supply
    iwacx::new_cell rom_decoder
    set height [expr {4.0 * $rows}]
    for {set i 0} {$i < $rows} {incr i} {
        row $i
    }

    # supply straps on met2, tied to every rail
    rom_row::place 0 0
    dict for {net x} $supply {
        iwacx::rect metal2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] $height
        for {set k [expr {$net eq "vss" ? 0 : 1}]} {$k <= $rows} {incr k 2} {
            set y [expr {min(max(4.0 * $k, 0.16), $height - 0.16)}]
            rom_row::via $x $y
        }
        iwacx::pin $net metal2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] 0.5
    }

    foreach {name x} [tracks] {
        iwacx::rect metal2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] $height
        iwacx::pin $name metal2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] 0.5
    }
    for {set i 0} {$i < $rows} {incr i} {
        set y [expr {2.0 + 4.0 * $i}]
        iwacx::pin wl\[$i\] metal1 [expr {$width - 0.5}] [expr {$y - 0.25}] $width [expr {$y + 0.25}]
    }
}
