package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root check rom_access.tcl]

trace add execution tcltest::cleanupTests enter \
    [list apply {args {set ::failed $::tcltest::numTests(Failed)}}]
trace add execution tcltest::cleanupTests leave \
    [list apply {args {if {$::failed > 0} {exit 1}}}]

proc case {name} {
    file join $::cases $name
}

set units [rom_access::read_devices [case rom_access_devices_good.txt] 125 1.62]
set array [rom_access::read_netlist [case rom_access_array.spice] rom_array]
set column [rom_access::read_netlist [case rom_access_column.spice] rom_column]
set decoder [rom_access::read_netlist [case rom_access_decoder.spice] rom_decoder]
set clkbuf [rom_access::read_netlist [case rom_access_clkbuf.spice] rom_clkbuf]

proc stages {{array ""} {column ""} {decoder ""} {clkbuf ""}} {
    foreach name {array column decoder clkbuf} {
        if {[set $name] eq ""} {
            set $name [set ::$name]
        }
    }
    rom_access::stages $array $column $decoder $clkbuf $::units
}

proc estimate {} {
    lindex [rom_access::estimate $::array $::column $::decoder $::clkbuf $::units] 0
}

proc names {stages} {
    lmap stage $stages {dict get $stage name}
}

# the script on the cases, with the access given or a log
proc script {args} {
    set options [list -array [case rom_access_array.spice] -column [case rom_access_column.spice] \
                     -decoder [case rom_access_decoder.spice] -clkbuf [case rom_access_clkbuf.spice] \
                     -devices [case rom_access_devices_good.txt]]
    set status [catch {exec tclsh [file join $::root check rom_access.tcl] {*}$options {*}$args 2>@1} output]
    list $status $output
}

# netlists changed in memory: devices left out, a device's field set, a
# capacitor added, two nets swapped
proc without {netlist args} {
    dict create devices [lmap device [dict get $netlist devices] {
        if {[lindex $device 0] in $args} {
            continue
        }
        set device
    }] capacitors [dict get $netlist capacitors]
}

proc changed {netlist name index value} {
    dict create devices [lmap device [dict get $netlist devices] {
        if {[lindex $device 0] eq $name} {
            lset device $index $value
        }
        set device
    }] capacitors [dict get $netlist capacitors]
}

proc with {netlist one two femto} {
    dict lappend netlist capacitors [list $one $two $femto]
}

proc swapped {netlist one two} {
    set map [list $one $two $two $one]
    dict create devices [lmap device [dict get $netlist devices] {string map $map $device}] \
        capacitors [lmap capacitor [dict get $netlist capacitors] {string map $map $capacitor}]
}

# by hand from the cases. the round device figures give R_eq = 0.75 * 1.62 V
# over 243 or 121.5 uA, 5000 ohm for a 0.84 um nfet and 10000 ohm for a
# 0.84 um pfet (4200 and 8400 ohm um), gates of 10 and 9 fF/um2 and
# diffusions of 0.75 and 0.6 fF/um, and the inverter switches at 0.9 V.
#   clk to clkn: 0.84 um nfet, 5000 ohm; 1.2 fF wiring, diffusions 0.63 +
#     1.008, gates 2 * 2.268 + 2 * 1.26: 9.894 fF; 0.693 R C = 0.03429 ns
#   clkn to clkp: 3.36 um pfet, 2500 ohm; clkbuf 2.0 + 3.276, decoder
#     1.0 + 2.52 + 1.134 + 1.26 + 1.134, array 1.1 + 2 * 1.134, one
#     column 0.5 + 0.567 + 1.26 + 0.567: 18.586 fF; 0.03221 ns
#   nand of row 1: four 0.84 um nfets, 20000 ohm; 0.8 fF wiring,
#     diffusions 4 * 0.504 + 0.63, gates 2 * 2.268 + 2.52: 10.502 fF;
#     0.14559 ns (row 0: 10000 ohm, 11.132 fF, 0.07716 ns)
#   wordline wl[1]: 3.36 um pfet, 2500 ohm; array 6.8 + 2 * 1.26,
#     decoder 1.6 + 2 * 1.008 + 1.26: 14.196 fF; 0.02460 ns
#     (wl[0]: 13.696 fF, 0.02373 ns)
#   bitline bl[0]: cell and mux, 10000 ohm, 0.75 * 1.62 / 10000 = 121.5 uA;
#     array 3.2 + 2 * 0.63 + 0.504, bl0 0.9 + 0.63, sense 1.4 + 2 * 0.63 +
#     2 * 0.252 + 2.268 + 0.63: 12.556 fF; 12.556 fF * 0.72 V / 121.5 uA =
#     0.07441 ns (bl[1]: 11.676 fF, 0.06919 ns)
#   sense inverter: 1.68 um pfet, 5000 ohm; 1.1 fF wiring, diffusions
#     1.008 + 0.315, gates 3.78 + 1.701 + 1.26: 9.164 fF; 0.03176 ns
#   output latch: two 0.84 um nfets, 10000 ohm; 1.5 fF wiring, diffusions
#     0.756 + 0.63 + 0.252 + 0.315, gates 0.567 + 0.63, 20 fF: 24.65 fF;
#     0.17086 ns
#   total 0.693 * 633785 ohm fF + 0.07441 ns = 0.51371 ns
proc by_hand {} {
    expr {log(2.0) * 1e-6 * (5000 * 9.894 + 2500 * 18.586 + 20000 * 10.502 + 2500 * 14.196 \
                                 + 5000 * 9.164 + 10000 * 24.65) + 12.556e-15 * 0.72 / 121.5e-6 * 1e9}
}

# estimate

test rom_access-1.1 {the estimate of the cases by hand} -body {
    list [format %.5f [by_hand]] [expr {abs([estimate] / [by_hand] - 1.0) < 1e-9}]
} -result {0.51371 1}

test rom_access-1.2 {the stages in order, with their delays} -body {
    lmap stage [stages] {
        list [dict get $stage name] [format %.5f [dict get $stage delay]]
    }
} -result [list {{clock buffer, clk to clkn} 0.03429} {{clock buffer, clkn to clkp} 0.03221} \
    {{nand into xrow1_y} 0.14559} {{wordline inverter into wl[1]} 0.02460} \
    {{bitline bl[0] through bl0 to sense} 0.07441} {{sense inverter into sense_b} 0.03176} \
    {{output latch into q} 0.17086}]

test rom_access-1.3 {the report lines} -body {
    lindex [rom_access::estimate $array $column $decoder $clkbuf $units] 1
} -result [list \
    {clock buffer, clk to clkn                R_eq    5000 ohm  C   9.894 fF  0.0343 ns} \
    {clock buffer, clkn to clkp               R_eq    2500 ohm  C  18.586 fF  0.0322 ns} \
    {nand into xrow1_y                        R_eq   20000 ohm  C  10.502 fF  0.1456 ns} \
    {wordline inverter into wl[1]             R_eq    2500 ohm  C  14.196 fF  0.0246 ns} \
    {bitline bl[0] through bl0 to sense       R_eq   10000 ohm  C  12.556 fF  0.0744 ns  (0.720 V at 121.5 uA)} \
    {sense inverter into sense_b              R_eq    5000 ohm  C   9.164 fF  0.0318 ns} \
    {output latch into q                      R_eq   10000 ohm  C  24.650 fF  0.1709 ns} \
    {total                                                                          0.5137 ns}]

test rom_access-1.4 {the log of the cases passes} -body {
    lassign [script -log [case rom_access_log_good.txt]] status output
    list $status [lindex [split $output \n] end]
} -result {0 {read bench agrees with the hand estimate within a factor of 2.0 at ss}}

test rom_access-1.5 {both values are printed} -body {
    lassign [script -log [case rom_access_log_good.txt]] status output
    regexp -line {^bench 0.6000 ns, hand estimate 0.5137 ns, ratio 1.168$} $output
} -result 1

# factor of 2

foreach {n factor result} {1 2.001 1  2 1.999 0  3 0.4999 1  4 0.5001 0} {
    test rom_access-2.$n "the bench at $factor times the estimate" -body {
        rom_access::miss [expr {$factor * [estimate]}] [estimate]
    } -result $result
}

test rom_access-2.5 {a figure just past 2 above fails in the script} -body {
    lassign [script -access [expr {2.001 * [estimate]}]] status output
    list $status [regexp -line {^rom_access: the read bench is outside a factor of 2.0 of the hand estimate$} $output]
} -result {1 1}

test rom_access-2.6 {a figure just past 2 below fails in the script} -body {
    lassign [script -access [expr {0.4999 * [estimate]}]] status output
    list $status [regexp -line {^rom_access: the read bench is outside a factor of 2.0 of the hand estimate$} $output]
} -result {1 1}

test rom_access-2.7 {figures just inside pass in the script} -body {
    list [lindex [script -access [expr {1.999 * [estimate]}]] 0] \
        [lindex [script -access [expr {0.5001 * [estimate]}]] 0]
} -result {0 0}

# worst row, bitline and path, in both orders

test rom_access-3.1 {the slower row, first or second} -body {
    list [names [rom_access::row $array $decoder $units]] \
        [names [rom_access::row [swapped $array {wl[0]} {wl[1]}] [swapped $decoder {wl[0]} {wl[1]}] $units]]
} -result {{{nand into xrow1_y} {wordline inverter into wl[1]}} {{nand into xrow1_y} {wordline inverter into wl[0]}}}

test rom_access-3.2 {the row is picked on the sum of its nand and wordline} -body {
    lmap femto {25 50} {
        lindex [names [rom_access::row [with $array {wl[0]} vss $femto] $decoder $units]] 1
    }
} -result {{wordline inverter into wl[1]} {wordline inverter into wl[0]}}

test rom_access-3.3 {the slower bitline, first or second} -body {
    lmap netlist [list $array [swapped $array {bl[0]} {bl[1]}]] {
        dict get [lindex [stages $netlist] 4] name
    }
} -result {{bitline bl[0] through bl0 to sense} {bitline bl[1] through bl1 to sense}}

test rom_access-3.4 {the heavier column line, first or second} -body {
    set heavy [with $column bl1 vss 2.0]
    lmap netlist [list $heavy [swapped [swapped $heavy bl0 bl1] s0 s1]] {
        dict get [lindex [stages "" $netlist] 4] name
    }
} -result {{bitline bl[1] through bl1 to sense} {bitline bl[0] through bl0 to sense}}

test rom_access-3.5 {a bitline without a cell is left out} -body {
    dict get [lindex [stages [without $array X0 X2]] 4] name
} -result {bitline bl[1] through bl1 to sense}

test rom_access-3.6 {a cell with no via adds nothing to its bitline} -body {
    format %.3f [rom_access::load $array $units {bl[0]}]
} -result 4.964

test rom_access-3.7 {the latch's forward path, not its hold path} -body {
    set latch [lindex [stages] 6]
    list [dict get $latch ohm] [dict get $latch devices]
} -result {10000.0 2}

test rom_access-3.8 {the nand's four devices in series} -body {
    set nand [lindex [stages] 2]
    list [dict get $nand ohm] [dict get $nand devices]
} -result {20000.0 4}

test rom_access-3.9 {clkp carries the clk load of every column} -body {
    set wide [with [with $array {bl[2]} vss 1.0] {bl[3]} vss 1.0]
    format %.3f [dict get [lindex [stages $wide] 1] load]
} -result 21.480

# missing and garbled inputs

test rom_access-4.1 {a missing netlist fails} -body {
    rom_access::read_netlist [case rom_access_none.spice] rom_array
} -returnCodes error -match glob -result {netlist */rom_access_none.spice not found}

test rom_access-4.2 {a garbled capacitor fails} -body {
    rom_access::read_netlist [case rom_access_array_garbled.spice] rom_array
} -returnCodes error -match glob -result {*rom_access_array_garbled.spice:13: Cw4 is not a capacitance: "6.5e-1S"}

test rom_access-4.3 {a netlist without .ends fails} -body {
    rom_access::read_netlist [case rom_access_array_no_ends.spice] rom_array
} -returnCodes error -match glob -result {*rom_access_array_no_ends.spice: .subckt rom_array has no .ends}

test rom_access-4.4 {a netlist of another cell fails} -body {
    rom_access::read_netlist [case rom_access_column.spice] rom_array
} -returnCodes error -match glob -result {*rom_access_column.spice has no .subckt rom_array}

test rom_access-4.5 {a device of another model fails} -body {
    rom_access::read_netlist [case rom_access_array_model.spice] rom_array
} -returnCodes error -match glob -result {*rom_access_array_model.spice:8: expected a sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8 device, got *}

test rom_access-4.6 {a column whose mux has two nodes fails} -body {
    rom_access::column_nodes [rom_access::read_netlist [case rom_access_column_two_nodes.spice] rom_column] $units
} -returnCodes error -result {rom_column: the mux joins bl0 to sense and bl1 to other, expected one sense node}

test rom_access-4.7 {a column without the sense inverter fails} -body {
    rom_access::column_nodes [rom_access::read_netlist [case rom_access_column_no_inverter.spice] rom_column] $units
} -returnCodes error -result {rom_column: no pfet with its gate on the sense node sense}

test rom_access-4.8 {a wordline without a driver fails} -body {
    rom_access::row $array [rom_access::read_netlist [case rom_access_decoder_no_driver.spice] rom_decoder] $units
} -returnCodes error -result {rom_decoder: no pfet drives wl[1]}

test rom_access-4.9 {garbled, missing, off, cold and other device figures fail} -body {
    lmap name {garbled missing reference cold none supply switch} {
        catch {rom_access::read_devices [case rom_access_devices_$name.txt] 125 1.62} message
        set message
    }
} -match glob -result [list {*rom_access_devices_garbled.txt: cdrain_nfet is not a number: "0.6O"} \
    {*rom_access_devices_missing.txt: no cgate_pfet} \
    {*rom_access_devices_reference.txt: the 10 reference reads 10.1} \
    {*rom_access_devices_cold.txt: ran at 27.0 C, the corner is at 125 C} \
    {log */rom_access_devices_none.txt not found} \
    {*rom_access_devices_supply.txt: ran at 1.8 V, the corner is at 1.62 V} \
    {*rom_access_devices_switch.txt: vswitch 1.7 V is not below the supply}]

test rom_access-4.10 {a garbled, missing or cold bench log fails} -body {
    lmap name {garbled missing cold none} {
        catch {rom_access::read_access [case rom_access_log_$name.txt] "" 125} message
        set message
    }
} -match glob -result [list {*rom_access_log_garbled.txt: access_ns is not a number: "0.60.00"} \
    {*rom_access_log_missing.txt: no access_ns} \
    {*rom_access_log_cold.txt: ran at 27.0 C, the corner is at 125 C} \
    {log */rom_access_log_none.txt not found}]

test rom_access-4.11 {a garbled or negative figure fails} -body {
    list [catch {rom_access::read_access "" 0,05 125} one] $one \
        [catch {rom_access::read_access "" -0.05 125} two] $two
} -result {1 {access time is not a number: "0,05"} 1 {access time is not positive: -0.05}}

test rom_access-4.12 {the script fails on a missing netlist} -body {
    lmap option {-array -clkbuf} {
        lassign [script -log [case rom_access_log_good.txt] $option [case rom_access_none.spice]] status output
        list $status [regexp -line {^rom_access: netlist \S+/rom_access_none.spice not found$} $output]
    }
} -result {{1 1} {1 1}}

test rom_access-4.13 {the script fails on a garbled log} -body {
    lassign [script -log [case rom_access_log_garbled.txt]] status output
    list $status [string match "rom_access: *access_ns is not a number*" $output]
} -result {1 1}

test rom_access-4.14 {a log and a figure together fail} -body {
    lassign [script -log [case rom_access_log_good.txt] -access 0.05] status output
    list $status [string match "rom_access: give -log or -access, not both*" $output]
} -result {1 1}

test rom_access-4.15 {a clock buffer without the pull-up of clkp fails} -body {
    stages "" "" "" [rom_access::read_netlist [case rom_access_clkbuf_no_driver.spice] rom_clkbuf]
} -returnCodes error -result {rom_clkbuf: no pfet drives clkp}

test rom_access-4.16 {a clock buffer whose first inverter is not on clk fails} -body {
    stages "" "" "" [changed $clkbuf X0 2 clkb]
} -returnCodes error -result {rom_clkbuf: no nfet from clkn to vss gated by clk}

test rom_access-4.17 {a nand without a path to vss fails} -body {
    stages "" "" [without $decoder X13]
} -returnCodes error -result {rom_decoder: no nfet path from xrow1_y to vss}

test rom_access-4.18 {a latch without its forward pull-down fails} -body {
    stages "" [without $column X9]
} -returnCodes error -result {rom_column: no nfet path from q to vss through a gate on sense_b}

test rom_access-4.19 {a sense inverter other than the device deck's fails} -body {
    stages "" [changed $column X5 5 0.84]
} -returnCodes error -result {rom_column: the sense inverter is 1.68/0.84 um, the device deck repeats 1.68/0.42 um}

test rom_access-4.20 {a driver of another length fails} -body {
    stages "" "" "" [changed $clkbuf X2 6 0.18]
} -returnCodes error -result {rom_clkbuf: X2 has l=0.18, the saturation current is read at l=0.15}

test rom_access-4.21 {an odd number of bitlines fails} -body {
    stages [with $array {bl[2]} vss 1.0]
} -returnCodes error -result {rom_array has 3 bitlines, expected two for each column}

test rom_access-4.22 {an array without a cell on a bitline fails} -body {
    stages [without $array X0 X2 X3]
} -returnCodes error -result {rom_array: no cell nfet pulls a bitline down}

test rom_access-4.23 {a cell without a gate on clk fails} -body {
    stages "" "" [swapped $decoder clk clock]
} -returnCodes error -result {rom_decoder: no gate on clk}

tcltest::cleanupTests
