# clock buffer in one logic row: clk drives the clkb inverter (four
# fingers) and the first clkp stage (two); that stage drives the second
# (eight).  Fingers pair up around their output columns, between rail
# columns, 0.3 um from contact to gate.

namespace eval rom_clkbuf {
    variable width 10.6
    variable n_width 0.5
    variable p_width 1.0
    variable bar 1.5
    variable out 2.1
}

# columns from the left: rail, gate, output, gate, rail, ...; the first
# clkp stage and the second are 0.5 um from the rail column between them,
# which carries the second stage's gate contact
proc rom_clkbuf::columns {} {
    set x 1.2
    set list [list rail $x]
    foreach {stage pairs} {clkb 2 clkn 1 clkp 4} {
        for {set i 0} {$i < $pairs} {incr i} {
            set step [expr {$stage eq "clkp" && $i == 0 ? 0.5 : 0.3}]
            set x [expr {$x + $step}]
            lappend list gate_$stage $x
            set x [expr {$x + 0.3}]
            lappend list $stage $x
            set x [expr {$x + 0.3}]
            lappend list gate_$stage $x
            set x [expr {$x + ($stage eq "clkn" ? 0.5 : 0.3)}]
            lappend list rail $x
        }
    }
    return [lmap item $list {expr {[string is double $item] ? [format %.3f $item] : $item}}]
}

proc rom_clkbuf::first {kind} {
    foreach {name x} [columns] {
        if {$name eq $kind} {
            return $x
        }
    }
}

proc rom_clkbuf::pins {} {
    set rails [lmap {name x} [columns] {expr {$name eq "rail" ? $x : [continue]}}]
    set outputs [lmap {name x} [columns] {expr {$name eq "clkp" ? $x : [continue]}}]
    return [list clk [lindex $rails 0] clkb [first clkb] clkp [lindex $outputs 1]]
}

proc rom_clkbuf::main {} {
    variable width
    variable n_width
    variable p_width
    variable bar
    variable out
    iwacx::new_cell rom_clkbuf
    rom_row::place 0 0
    rom_row::rails 0 $width
    rom_row::well 0 $width
    rom_row::taps 0.51

    set columns [columns]
    rom_row::diff n [lindex $columns 1] [lindex $columns end] $n_width
    rom_row::diff p [lindex $columns 1] [lindex $columns end] $p_width
    set lines {}
    set bars {}
    foreach {name x} $columns {
        switch -glob $name {
            rail {
                rom_row::tie n $x $n_width
                rom_row::tie p $x $p_width
            }
            gate_* {
                rom_row::gate_span $x {n p} $n_width $p_width
                dict lappend bars [string range $name 5 end] $x
            }
            default {
                rom_row::joined $x $n_width $p_width
                if {$name ne "clkn"} {
                    rom_row::mcon $x $out 0.29 0.23
                    dict lappend lines $name $x
                }
            }
        }
    }

    # gate bars: clk from the first rail column, clkn from the rail column
    # before the second stage
    set clk_x [lindex $columns 1]
    set clkn_x [expr {[lindex [dict get $bars clkp] 0] - 0.5}]
    set clk_end [lindex [dict get $bars clkn] end]
    set clkp_end [lindex [dict get $bars clkp] end]
    rom_row::rect poly [expr {$clk_x - 0.165}] [expr {$bar - 0.15}] [expr {$clk_end + 0.075}] [expr {$bar + 0.15}]
    rom_row::rect poly [expr {$clkn_x - 0.165}] [expr {$bar - 0.15}] [expr {$clkp_end + 0.075}] [expr {$bar + 0.15}]
    rom_row::polycont $clk_x $bar
    rom_row::mcon $clk_x $bar
    rom_row::polycont $clkn_x $bar
    rom_row::rect locali [first clkn] [expr {$bar - 0.085}] $clkn_x [expr {$bar + 0.085}]

    # outputs on met1, pins on met2 stripes
    dict for {name xs} $lines {
        rom_row::line [expr {[lindex $xs 0] - 0.145}] [expr {[lindex $xs end] + 0.145}] $out
    }
    foreach {name x} [pins] {
        rom_row::via $x [expr {$name eq "clk" ? $bar : $out}]
        iwacx::rect metal2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] 4.0
        iwacx::pin $name metal2 [expr {$x - 0.16}] 0 [expr {$x + 0.16}] 0.5
    }
    iwacx::pin vss metal1 0 0 0.5 0.3
    iwacx::pin vdd metal1 0 3.7 0.5 4.0
}
