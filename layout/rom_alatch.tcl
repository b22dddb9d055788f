# address latch in one logic row
#
# first diffusion: the input transmission gate from d to x, then the
# clocked feedback inverter and the inverter from x to n1.  The gate of
# the transmission pfet and of the feedback nfet are one poly line (clk);
# the other two clock gates meet on met1 (clkb).  Second diffusion: the
# output inverters, x to qb and n1 to q.  Pins are met2 stripes over the
# full height.

namespace eval rom_alatch {
    variable width 9.2
    variable n_width 0.5
    variable p_width 0.7
    variable out_n 0.5
    variable out_p 1.0
    # pad rows between the diffusions: x on met1 low, the clk poly line and
    # the pins in the middle, clkb and n1 on met1 high
    variable low 1.3
    variable middle 1.745
    variable high 2.17
}

# x of the contact and gate columns
proc rom_alatch::columns {} {
    set x [dict create input 1.2]
    dict set x pass [expr {[dict get $x input] + 0.5}]
    dict set x x_node [expr {[dict get $x pass] + 0.4}]
    dict set x clk_x [expr {[dict get $x x_node] + 0.45}]
    dict set x hold [expr {[dict get $x clk_x] + 0.5}]
    dict set x keep [expr {[dict get $x hold] + 0.6}]
    dict set x tie [expr {[dict get $x keep] + 0.4}]
    dict set x sense [expr {[dict get $x tie] + 0.4}]
    dict set x n1 [expr {[dict get $x sense] + 0.4}]
    set start [expr {[dict get $x n1] + 0.6}]
    foreach name {rail_0 qb_gate qb qb_gate2 rail_1 q_gate q q_gate2 rail_2} {
        dict set x $name $start
        set start [expr {$start + 0.4}]
    }
    return [dict map {name value} $x {format %.3f $value}]
}

# name and x of each met2 stripe
proc rom_alatch::pins {} {
    set x [columns]
    return [list d [dict get $x input] clkb [dict get $x pass] clk [dict get $x clk_x] \
                qb [dict get $x qb] q [dict get $x q]]
}

proc rom_alatch::main {} {
    variable width
    variable n_width
    variable p_width
    variable out_n
    variable out_p
    variable low
    variable middle
    variable high
    iwacx::new_cell rom_alatch
    rom_row::place 0 0
    rom_row::rails 0 $width
    rom_row::well 0 $width
    rom_row::taps 0.51

    set place [columns]
    dict with place {}

    # latch diffusion
    rom_row::diff n $input $n1 $n_width
    rom_row::diff p $input $n1 $p_width
    rom_row::joined $input $n_width $p_width
    rom_row::joined $x_node $n_width $p_width
    rom_row::tie n $tie $n_width
    rom_row::tie p $tie $p_width
    rom_row::joined $n1 $n_width $p_width

    # clock gates: clk is the poly line from the pass pfet to the hold nfet
    rom_row::gate $pass 0.37 $low
    rom_row::polycont $pass $low
    rom_row::gate $pass [expr {$middle - 0.075}] 3.63
    rom_row::gate $hold 0.37 [expr {$middle + 0.075}]
    rom_row::rect poly [expr {$pass - 0.075}] [expr {$middle - 0.075}] [expr {$hold + 0.075}] [expr {$middle + 0.075}]
    rom_row::polycont $clk_x $middle
    rom_row::mcon $clk_x $middle
    rom_row::via $clk_x $middle
    rom_row::gate [expr {$hold}] [expr {$high - 0.135}] 3.63
    rom_row::polycont $hold $high

    # clkb: pass nfet and hold pfet
    rom_row::mcon $pass $low 0.23 0.29
    rom_row::mcon $hold $high 0.29 0.23
    rom_row::rect metal1 [expr {$pass - 0.115}] [expr {$low - 0.145}] [expr {$pass + 0.115}] [expr {$high + 0.115}]
    rom_row::line [expr {$pass - 0.115}] [expr {$hold + 0.145}] $high
    rom_row::via $pass $high

    # n1 gates the keeper, x the inverter
    rom_row::gate_span $keep {n p} $n_width $p_width
    rom_row::polycont $keep $high
    rom_row::gate_span $sense {n p} $n_width $p_width
    rom_row::polycont $sense $low

    # output diffusion: x to qb, n1 to q
    rom_row::diff n $rail_0 $rail_2 $out_n
    rom_row::diff p $rail_0 $rail_2 $out_p
    foreach x [list $rail_0 $rail_1 $rail_2] {
        rom_row::tie n $x $out_n
        rom_row::tie p $x $out_p
    }
    rom_row::joined $qb $out_n $out_p
    rom_row::joined $q $out_n $out_p
    foreach x [list $qb_gate $qb_gate2] {
        rom_row::gate_span $x {n p} $out_n $out_p
        rom_row::polycont $x $low
    }
    foreach x [list $q_gate $q_gate2] {
        rom_row::gate_span $x {n p} $out_n $out_p
        rom_row::polycont $x $high
    }

    # x on met1 low, n1 on met1 high
    rom_row::mcon $x_node $low 0.23 0.29
    foreach x [list $sense $qb_gate $qb_gate2] {
        rom_row::mcon $x $low 0.29 0.23
    }
    rom_row::line [expr {$x_node - 0.115}] [expr {$qb_gate2 + 0.145}] $low
    foreach x [list $keep $n1 $q_gate $q_gate2] {
        rom_row::mcon $x $high 0.29 0.23
    }
    rom_row::line [expr {$keep - 0.145}] [expr {$q_gate2 + 0.145}] $high

    # pins
    foreach x [list $input $qb $q] {
        rom_row::mcon $x $middle 0.23 0.29
        rom_row::via $x $middle
    }
    foreach {name x} [pins] {
        iwacx::rect metal2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] 4.0
        iwacx::pin $name metal2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] 0.5
    }
    iwacx::pin vss metal1 0 0 0.5 0.3
    iwacx::pin vdd metal1 0 3.7 0.5 4.0
}
