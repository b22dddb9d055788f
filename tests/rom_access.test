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

set units [rom_access::read_devices [case rom_access_devices_good.txt] 125]
set array [rom_access::read_netlist [case rom_access_array.spice] rom_array]
set column [rom_access::read_netlist [case rom_access_column.spice] rom_column]
set decoder [rom_access::read_netlist [case rom_access_decoder.spice] rom_decoder]

proc estimate {} {
    lindex [rom_access::estimate $::array $::column $::decoder $::units] 0
}

# the script on the cases, with the access given or a log
proc script {args} {
    set options [list -array [case rom_access_array.spice] -column [case rom_access_column.spice] \
                     -decoder [case rom_access_decoder.spice] -devices [case rom_access_devices_good.txt]]
    set status [catch {exec tclsh [file join $::root check rom_access.tcl] {*}$options {*}$args 2>@1} output]
    list $status $output
}

# by hand from the cases: the bitline bl[0] (3.2 fF of wiring, two cells and
# the precharge pfet), the column's bl1 (0.95 fF and the mux) and the sense
# node (1.4 fF, four diffusions and the inverter's gates) through one cell;
# wl[1] (two 1.68 um fingers into 8.4 fF of wiring and two cell gates plus
# three diffusions); the 1.68 um inverter pfet into 1.1 fF, four diffusions
# and the keeper's gate
proc by_hand {} {
    dict with ::units {
        set bitline [expr {3.2 + 2 * $cdrain_nfet + $cdrain_pfet}]
        set line [expr {0.95 + $cdrain_nfet}]
        set sense [expr {1.4 + 2 * $cdrain_nfet + 1.5 * $cdrain_pfet + 2 * $cgate_pfet + 0.5 * $cgate_nfet}]
        set wordline [expr {6.8 + 1.6 + 2 * $cgate_nfet + 4 * $cdrain_pfet + 2 * $cdrain_nfet}]
        set inverter [expr {1.1 + 2 * $cdrain_pfet + 0.5 * $cdrain_nfet + 0.5 * $cdrain_nfet + $cdrain_pfet \
                                + 0.5 * $cgate_pfet}]
        expr {log(2.0) * 1e-6 * ($ron_nfet * ($bitline + $line + $sense) + $ron_pfet / 4 * $wordline \
                                     + $ron_pfet / 2 * $inverter)}
    }
}

# estimate

test rom_access-1.1 {the estimate of the cases by hand} -body {
    expr {abs([estimate] / [by_hand] - 1.0) < 1e-9}
} -result 1

test rom_access-1.2 {the parts of the estimate} -body {
    lindex [rom_access::estimate $array $column $decoder $units] 1
} -result [list \
    {bitline bl[0]: wiring 3.200 fF, devices 1.790 fF; column bl1: wiring 0.950 fF, devices 0.630 fF} \
    {sense node sense: wiring 1.400 fF, devices 4.937 fF} \
    {bitline: cell R_on 1779.0 ohm, C 12.907 fF, ln 2 RC 0.0159 ns} \
    {wordline driver on wl[1]: R_on 1406.8 ohm, C 14.274 fF, ln 2 RC 0.0139 ns} \
    {sense inverter into sensed: R_on 2813.7 ohm, C 3.888 fF, ln 2 RC 0.0076 ns}]

test rom_access-1.3 {the log of the cases passes} -body {
    lassign [script -log [case rom_access_log_good.txt]] status output
    list $status [lindex [split $output \n] end]
} -result {0 {read bench agrees with the hand estimate within a factor of 2.0 at ss}}

test rom_access-1.4 {both values are printed} -body {
    lassign [script -log [case rom_access_log_good.txt]] status output
    regexp -line {^bench 0.0500 ns, hand estimate 0.0374 ns, ratio 1.336$} $output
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
    lindex [script -access [expr {0.4999 * [estimate]}]] 0
} -result 1

test rom_access-2.7 {figures just inside pass in the script} -body {
    list [lindex [script -access [expr {1.999 * [estimate]}]] 0] \
        [lindex [script -access [expr {0.5001 * [estimate]}]] 0]
} -result {0 0}

# worst bitline, wordline and column line, in both orders

proc swapped {netlist one two} {
    set map [list $one $two $two $one]
    dict create devices [lmap device [dict get $netlist devices] {string map $map $device}] \
        capacitors [lmap capacitor [dict get $netlist capacitors] {string map $map $capacitor}]
}

test rom_access-3.1 {the larger bitline, first or second} -body {
    list [dict get [rom_access::array_bitline $array $units] net] \
        [dict get [rom_access::array_bitline [swapped $array {bl[0]} {bl[1]}] $units] net]
} -result {{bl[0]} {bl[1]}}

test rom_access-3.2 {the slower wordline, first or second} -body {
    set both [swapped $array {wl[0]} {wl[1]}]
    list [dict get [rom_access::wordline $array $decoder $units] net] \
        [dict get [rom_access::wordline $both [swapped $decoder {wl[0]} {wl[1]}] $units] net]
} -result {{wl[1]} {wl[0]}}

test rom_access-3.3 {the larger column line, first or second} -body {
    set other [swapped [swapped $column bl0 bl1] s0 s1]
    list [dict get [rom_access::column_nodes $column $units] line net] \
        [dict get [rom_access::column_nodes $other $units] line net]
} -result {bl1 bl0}

test rom_access-3.4 {a cell with no via adds nothing to the bitline} -body {
    format %.6f [dict get [rom_access::array_bitline $array $units] devices]
} -result [format %.6f [expr {2 * [dict get $units cdrain_nfet] + [dict get $units cdrain_pfet]}]]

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
    rom_access::wordline $array [rom_access::read_netlist [case rom_access_decoder_no_driver.spice] rom_decoder] $units
} -returnCodes error -result {rom_decoder: no pfet drives wl[1]}

test rom_access-4.9 {garbled, missing, off and cold device figures fail} -body {
    lmap name {garbled missing reference cold none} {
        catch {rom_access::read_devices [case rom_access_devices_$name.txt] 125} message
        set message
    }
} -match glob -result [list {*rom_access_devices_garbled.txt: cdrain_nfet is not a number: "0.6295O1"} \
    {*rom_access_devices_missing.txt: no cgate_pfet} \
    {*rom_access_devices_reference.txt: the 10 reference reads 10.1} \
    {*rom_access_devices_cold.txt: ran at 27.0 C, the corner is at 125 C} \
    {log */rom_access_devices_none.txt not found}]

test rom_access-4.10 {a garbled, missing or cold bench log fails} -body {
    lmap name {garbled missing cold none} {
        catch {rom_access::read_access [case rom_access_log_$name.txt] "" 125} message
        set message
    }
} -match glob -result [list {*rom_access_log_garbled.txt: access_ns is not a number: "0.05.00"} \
    {*rom_access_log_missing.txt: no access_ns} \
    {*rom_access_log_cold.txt: ran at 27.0 C, the corner is at 125 C} \
    {log */rom_access_log_none.txt not found}]

test rom_access-4.11 {a garbled or negative figure fails} -body {
    list [catch {rom_access::read_access "" 0,05 125} one] $one \
        [catch {rom_access::read_access "" -0.05 125} two] $two
} -result {1 {access time is not a number: "0,05"} 1 {access time is not positive: -0.05}}

test rom_access-4.12 {the script fails on a missing netlist} -body {
    lassign [script -log [case rom_access_log_good.txt] -array [case rom_access_none.spice]] status output
    list $status [regexp -line {^rom_access: netlist \S+/rom_access_none.spice not found$} $output]
} -result {1 1}

test rom_access-4.13 {the script fails on a garbled log} -body {
    lassign [script -log [case rom_access_log_garbled.txt]] status output
    list $status [string match "rom_access: *access_ns is not a number*" $output]
} -result {1 1}

test rom_access-4.14 {a log and a figure together fail} -body {
    lassign [script -log [case rom_access_log_good.txt] -access 0.05] status output
    list $status [string match "rom_access: give -log or -access, not both*" $output]
} -result {1 1}

tcltest::cleanupTests
