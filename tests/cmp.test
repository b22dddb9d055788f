package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root check cmp.tcl]

trace add execution tcltest::cleanupTests enter \
    [list apply {args {set ::failed $::tcltest::numTests(Failed)}}]
trace add execution tcltest::cleanupTests leave \
    [list apply {args {if {$::failed > 0} {exit 1}}}]

proc case {name} {
    file join $::cases $name
}

proc kit {name} {
    file join $::cases cmp_kit_$name
}

proc rounded {digits values} {
    lmap value $values {format %.${digits}f $value}
}

# the fixture kit: 4 mV um and a factor of 1.223278 at 4/0.5 um
set fixture_finger [expr {4e-3 * 1.223278 / sqrt(2.0)}]

# the bench and deck fixtures at ss: estimate 0.398176 ns without wiring
set bench [dict create delay_ns 0.514 lsb_mv 5.5 t_int_ns 0.19 gm_pair_us 1417.56]
set deck [cmp::read_deck [case cmp_deck_good.txt] 125]
set no_wiring [dict create lp 0.0 ln 0.0 xp 0.0 xn 0.0 bp 0.0 bn 0.0 sp 0.0 sn 0.0 outp 0.0 outn 0.0]

proc estimate {{wiring ""} {bench ""}} {
    if {$wiring eq ""} {
        set wiring $::no_wiring
    }
    if {$bench eq ""} {
        set bench $::bench
    }
    dict get [cmp::regeneration_hand $bench $::deck $wiring 1.62] estimate
}

proc misses {name measured hand} {
    lindex [cmp::compare $name $measured $hand x] 1
}

set sample_values [dict get [cmp::samples [case cmp_values_good.csv]] values]

# pelgrom: kit

test cmp-1.1 {the kit's coefficient of the nfet, not of its lvt twin} -body {
    cmp::kit_coefficient [kit good]
} -result 0.004

test cmp-1.2 {the nine numbers of the delvto factor} -body {
    cmp::kit_geometry [kit good]
} -result {0.01 8.0 0.99 0.02 7.0 0.98 0.002 50.0 0.998}

test cmp-1.3 {the factor at 4/0.5 um} -body {
    format %.6f [cmp::geometry_factor [cmp::kit_geometry [kit good]] 4 0.5]
} -result 1.223278

test cmp-1.4 {a delvto line of another form fails} -body {
    cmp::kit_geometry [kit form]
} -returnCodes error -match glob -result {*: delvto of sky130_fd_pr__nfet_01v8 is not of a recognised form: delvto=*+0.001\}}

test cmp-1.5 {a mismatch term without mult fails} -body {
    cmp::kit_geometry [kit sqrt]
} -returnCodes error -match glob -result {*: swx_vth of sky130_fd_pr__nfet_01v8 is not of a recognised form: *}

test cmp-1.6 {a coefficient set twice fails} -body {
    cmp::kit_coefficient [kit twice]
} -returnCodes error -match glob -result {*models_global.spice sets sw_mm_vth0_sky130_fd_pr__nfet_01v8 more than once}

test cmp-1.7 {no coefficient fails} -body {
    cmp::kit_coefficient [kit none]
} -returnCodes error -match glob -result {*models_global.spice has no sw_mm_vth0_sky130_fd_pr__nfet_01v8}

test cmp-1.8 {a missing model file fails} -body {
    cmp::kit_geometry [kit missing]
} -returnCodes error -match glob -result {kit model file *cmp_kit_missing/models_fet.spice not found}

test cmp-1.9 {the kit of this machine: 3.356 mV um and a factor of 1.180434} -body {
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    list [cmp::kit_coefficient $folder] \
        [format %.6f [cmp::geometry_factor [cmp::kit_geometry $folder] 4 0.5]]
} -result {0.003356 1.180434}

# pelgrom: pair

test cmp-2.1 {the pair of the schematic: eight fingers of 4/0.5 a side} -body {
    cmp::pair [file join $root netlist diff_pair.spice]
} -result {inp {8 4.0 0.5} inn {8 4.0 0.5}}

test cmp-2.2 {the hand sigma of the schematic pair with the kit of this machine} -body {
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    format %.4f [cmp::pelgrom_hand [cmp::kit_coefficient $folder] [cmp::kit_geometry $folder] \
                     [cmp::pair [file join $root netlist diff_pair.spice]]]
} -result 1.4006

test cmp-2.3 {eight fingers a side: a finger's sigma over two} -body {
    set sides [cmp::pair [file join $root netlist diff_pair.spice]]
    format %.6f [cmp::pelgrom_hand 4e-3 [cmp::kit_geometry [kit good]] $sides]
} -result [format %.6f [expr {$fixture_finger / 2 * 1e3}]]

test cmp-2.4 {seven fingers on one side and eight on the other} -body {
    set sides [cmp::pair [case cmp_pair_unequal.spice]]
    list $sides [format %.6f [cmp::pelgrom_hand 4e-3 [cmp::kit_geometry [kit good]] $sides]]
} -result [list {inp {7 4.0 0.5} inn {8 4.0 0.5}} \
               [format %.6f [expr {$fixture_finger * sqrt(1.0 / 7 + 1.0 / 8) * 1e3}]]]

test cmp-2.5 {a finger of another length fails} -body {
    cmp::pair [case cmp_pair_sizes.spice]
} -returnCodes error -match glob -result {*: xb5 is 4.0/0.6, the other fingers on inn are 4.0/0.5}

test cmp-2.6 {a pair without an inn side fails} -body {
    cmp::pair [case cmp_pair_one_side.spice]
} -returnCodes error -match glob -result {*: no finger on inn}

test cmp-2.7 {a finger with m fails} -body {
    cmp::pair [case cmp_pair_mult.spice]
} -returnCodes error -match glob -result {*: xa3 has "m=2", only w and l are read}

test cmp-2.8 {a finger of another device fails} -body {
    cmp::pair [case cmp_pair_device.spice]
} -returnCodes error -match glob -result {*: xb2 is not a sky130_fd_pr__nfet_01v8}

test cmp-2.9 {a finger with its gate on neither input fails} -body {
    cmp::pair [case cmp_pair_gate.spice]
} -returnCodes error -match glob -result {*: xa2 has its gate on tail, neither inp nor inn}

test cmp-2.10 {a netlist without diff_pair fails} -body {
    cmp::pair [case cmp_pair_none.spice]
} -returnCodes error -match glob -result {*cmp_pair_none.spice has no diff_pair}

test cmp-2.11 {a missing pair netlist fails} -body {
    cmp::pair [case cmp_pair_absent.spice]
} -returnCodes error -match glob -result {pair netlist *cmp_pair_absent.spice not found}

# pelgrom: samples

test cmp-3.1 {thirty samples of one corner and netlist, other rows left out} -body {
    set samples [cmp::samples [case cmp_values_good.csv]]
    list [dict get $samples corner] [dict get $samples netlist] [llength [dict get $samples values]] \
        [lrange [dict get $samples values] 0 1] [format %.6f [cmp::sigma [dict get $samples values]]]
} -result {tt layout 30 {-0.3582 0.716} 1.196462}

test cmp-3.2 {sigma about the mean, over n - 1} -body {
    list [format %.6f [cmp::sigma {1 2 3 4}]] [cmp::sigma {5 5 5}]
} -result {1.290994 0.0}

test cmp-3.3 {29 samples fail} -body {
    cmp::samples [case cmp_values_29.csv]
} -returnCodes error -match glob -result {*: 29 offset_mc samples, expected 30}

test cmp-3.4 {31 samples fail} -body {
    cmp::samples [case cmp_values_31.csv]
} -returnCodes error -match glob -result {*: 31 offset_mc samples, expected 30}

test cmp-3.5 {a sample listed twice fails} -body {
    cmp::samples [case cmp_values_twice.csv]
} -returnCodes error -match glob -result {*cmp_values_twice.csv:14: tt sample 7 is listed twice}

test cmp-3.6 {a garbled sample fails} -body {
    cmp::samples [case cmp_values_garbled.csv]
} -returnCodes error -match glob -result {*cmp_values_garbled.csv:8: offset_mc is not a number: "1.5567x"}

test cmp-3.7 {a sample in volts fails} -body {
    cmp::samples [case cmp_values_unit.csv]
} -returnCodes error -match glob -result {*: offset_mc is in "V", expected mV}

test cmp-3.8 {no offset_mc row fails} -body {
    cmp::samples [case cmp_values_no_row.csv]
} -returnCodes error -match glob -result {*: 0 offset_mc samples, expected 30}

test cmp-3.9 {another header fails} -body {
    cmp::samples [case cmp_values_header.csv]
} -returnCodes error -match glob -result {*: header is "row,where,value,unit", not row,where,value,unit,netlist}

test cmp-3.10 {samples of two netlists fail} -body {
    cmp::samples [case cmp_values_netlists.csv]
} -returnCodes error -match glob -result {*: offset_mc samples of netlists layout, schematic, expected one}

test cmp-3.11 {samples of two corners fail} -body {
    cmp::samples [case cmp_values_corners.csv]
} -returnCodes error -match glob -result {*: offset_mc samples of corners tt, ss, expected one}

test cmp-3.12 {a missing values file fails} -body {
    cmp::samples [case cmp_values_none.csv]
} -returnCodes error -match glob -result {values file *cmp_values_none.csv not found}

# pelgrom: limits, the samples scaled to a sigma of factor times 1.4 mV

foreach {n factor result} {1 1.51 1  2 1.49 0  3 0.6623 1  4 0.6711 0} {
    test cmp-4.$n "sample sigma at $factor times the hand value" -body {
        set scale [expr {$factor * 1.4 / [cmp::sigma $sample_values]}]
        misses pelgrom [cmp::sigma [lmap value $sample_values {expr {$value * $scale}}]] 1.4
    } -result $result
}

test cmp-4.5 {the report line} -body {
    lindex [cmp::compare pelgrom 1.196462 1.4006 mV] 0
} -result {pelgrom: bench 1.196 mV, hand 1.401 mV, ratio 0.854, limit 1.5 either way: ok}

# regeneration: deck

test cmp-5.1 {the deck log reads its eleven figures} -body {
    set deck
} -result {gm_nfet 214.4 gm_pfet 64.7118 i_bp 89.7781 i_sp 87.7124 i_out 89.7796 c_bp 2.33262 c_sp 2.82721 c_out 3.79237 c_lp 8.23488 c_x 25.393 cref 10.0}

test cmp-5.2 {a deck log without c_x fails} -body {
    cmp::read_deck [case cmp_deck_missing.txt] 125
} -returnCodes error -match glob -result {*: no c_x}

test cmp-5.3 {gm_nfet printed twice fails} -body {
    cmp::read_deck [case cmp_deck_twice.txt] 125
} -returnCodes error -match glob -result {*: gm_nfet is printed twice}

test cmp-5.4 {a garbled c_lp fails} -body {
    cmp::read_deck [case cmp_deck_garbled.txt] 125
} -returnCodes error -match glob -result {*: c_lp is not a number: "8.23488fF"}

test cmp-5.5 {a negative gm_pfet fails} -body {
    cmp::read_deck [case cmp_deck_negative.txt] 125
} -returnCodes error -match glob -result {*: gm_pfet is not positive: -64.7118}

test cmp-5.6 {a reference 0.11 % high fails} -body {
    cmp::read_deck [case cmp_deck_ref_over.txt] 125
} -returnCodes error -match glob -result {*: the 10 fF reference reads 10.011 fF}

test cmp-5.7 {a reference 0.09 % high passes} -body {
    dict get [cmp::read_deck [case cmp_deck_ref_under.txt] 125] cref
} -result 10.009

test cmp-5.8 {a deck of another temperature fails} -body {
    cmp::read_deck [case cmp_deck_cold.txt] 125
} -returnCodes error -match glob -result {*: ran at -40.0 C, the corner is at 125 C}

test cmp-5.9 {a missing deck log fails} -body {
    cmp::read_deck [case cmp_deck_none.txt] 125
} -returnCodes error -match glob -result {log *cmp_deck_none.txt not found}

# regeneration: wiring

test cmp-6.1 {wiring of each net, partner coupling twice} -body {
    set wiring [cmp::wiring [case cmp_cells_extracted.spice]]
    dict map {net value} $wiring {format %.4f $value}
} -result {lp 2.3000 ln 1.5000 xp 2.5000 xn 2.7000 bp 0.4000 bn 0.6000 sp 0.7000 sn 0.5000 outp 1.4000 outn 1.1000}

test cmp-6.2 {the schematic has no wiring} -body {
    cmp::wiring [file join $root netlist strongarm.spice]
} -result $no_wiring

test cmp-6.3 {the larger of two nets, in both orders} -body {
    list [cmp::worse {lp 2.3 ln 1.5} lp ln] [cmp::worse {lp 1.5 ln 2.3} lp ln] [cmp::worse {lp 1.5 ln 1.5} lp ln]
} -result {{2.3 lp} {2.3 ln} {1.5 lp}}

test cmp-6.4 {cells without strongarm fail} -body {
    cmp::wiring [case cmp_cells_no_strongarm.spice]
} -returnCodes error -match glob -result {*has no strongarm}

test cmp-6.5 {a garbled capacitor fails} -body {
    cmp::wiring [case cmp_cells_garbled.spice]
} -returnCodes error -match glob -result {*: Cw0 is not a capacitance: "1.5e-15x"}

test cmp-6.6 {a capacitor with no value fails} -body {
    cmp::wiring [case cmp_cells_short.spice]
} -returnCodes error -match glob -result {*can't parse capacitor "Cw0 lp vss"}

test cmp-6.7 {a missing cells file fails} -body {
    cmp::wiring [case cmp_cells_none.spice]
} -returnCodes error -match glob -result {cells file *cmp_cells_none.spice not found}

# regeneration: hand value

test cmp-7.1 {the parts of the estimate without wiring} -body {
    set hand [cmp::regeneration_hand $bench $deck $no_wiring 1.62]
    rounded 6 [list [dict get $hand tau] [expr {[dict get $hand step] * 1e3}] [dict get $hand gain] \
                   [dict get $hand output] [dict get $hand estimate]]
} -result {0.029504 11.012813 73.550691 0.081369 0.398176}

test cmp-7.2 {wiring of the extracted fixture: the worse net of each pair} -body {
    format %.6f [estimate [cmp::wiring [case cmp_cells_extracted.spice]]]
} -result 0.463334

test cmp-7.3 {the heavier side picked in either order} -body {
    set wiring [cmp::wiring [case cmp_cells_extracted.spice]]
    set swapped [dict create]
    foreach {one two} $cmp::sides {
        dict set swapped $one [dict get $wiring $two]
        dict set swapped $two [dict get $wiring $one]
    }
    expr {[estimate $swapped] == [estimate $wiring]}
} -result 1

test cmp-7.4 {wiring on the lighter net alone leaves the estimate} -body {
    list [expr {[estimate [dict replace $no_wiring ln 1.0 lp 2.0]] == [estimate [dict replace $no_wiring lp 2.0]]}] \
        [expr {[estimate [dict replace $no_wiring lp 1.0 ln 2.0]] == [estimate [dict replace $no_wiring ln 2.0]]}]
} -result {1 1}

test cmp-7.5 {more integration time, less regeneration} -body {
    set longer [dict replace $bench t_int_ns 0.38]
    set hand [cmp::regeneration_hand $longer $deck $no_wiring 1.62]
    set base [cmp::regeneration_hand $bench $deck $no_wiring 1.62]
    format %.9f [expr {[dict get $hand estimate] - 0.38 - [dict get $hand output]
                       - [dict get $base tau] * (log([dict get $base gain]) - log(2))}]
} -result 0.000000000

test cmp-7.6 {an integration past vdd/2 fails} -body {
    cmp::regeneration_hand [dict replace $bench t_int_ns 20] $deck $no_wiring 1.62
} -returnCodes error -match glob -result {integration alone leaves * V on lp, past vdd/2 = 0.81 V}

# regeneration: limits

foreach {n factor result} {1 2.01 1  2 1.99 0  3 0.4975 1  4 0.5025 0} {
    test cmp-8.$n "delay at $factor times its estimate" -body {
        misses regeneration [expr {$factor * [estimate]}] [estimate]
    } -result $result
}

# noise

test cmp-9.1 {4 k T gamma / (gm t_int) at 125 C} -body {
    format %.4f [cmp::noise_hand 1417.56 0.19 125]
} -result 233.2931

test cmp-9.2 {colder, less noise} -body {
    format %.6f [expr {[cmp::noise_hand 1417.56 0.19 -40] / [cmp::noise_hand 1417.56 0.19 125]}]
} -result [format %.6f [expr {sqrt(233.15 / 398.15)}]]

foreach {n factor result} {1 2.01 1  2 1.99 0  3 0.4975 1  4 0.5025 0} {
    test cmp-9.[expr {$n + 2}] "noise at $factor times the hand value" -body {
        set hand [cmp::noise_hand 1417.56 0.19 125]
        misses noise [expr {$factor * $hand}] $hand
    } -result $result
}

# bench log

set bench_names {offset_mv delay_ns lsb_mv t_int_ns gm_pair_us noise_uv}

test cmp-10.1 {the bench log reads its six figures, the offset signed} -body {
    settle::figures [case cmp_log_good.txt] $bench_names 125 offset_mv
} -result {offset_mv -0.0213 lsb_mv 5.5 t_int_ns 0.19 gm_pair_us 1417.56 delay_ns 0.514 noise_uv 250.0}

test cmp-10.2 {a missing bench log fails} -body {
    settle::figures [case cmp_log_none.txt] $bench_names 125 offset_mv
} -returnCodes error -match glob -result {log *cmp_log_none.txt not found}

test cmp-10.3 {a log without t_int_ns fails} -body {
    settle::figures [case cmp_log_missing.txt] $bench_names 125 offset_mv
} -returnCodes error -match glob -result {*: no t_int_ns}

test cmp-10.4 {delay_ns printed twice fails} -body {
    settle::figures [case cmp_log_twice.txt] $bench_names 125 offset_mv
} -returnCodes error -match glob -result {*: delay_ns is printed twice}

test cmp-10.5 {a garbled gm_pair_us fails} -body {
    settle::figures [case cmp_log_garbled.txt] $bench_names 125 offset_mv
} -returnCodes error -match glob -result {*: gm_pair_us is not a number: "1.41756mS"}

test cmp-10.6 {an empty noise_uv fails} -body {
    settle::figures [case cmp_log_empty.txt] $bench_names 125 offset_mv
} -returnCodes error -match glob -result {*: noise_uv is not a number: ""}

test cmp-10.7 {a zero lsb_mv fails} -body {
    settle::figures [case cmp_log_zero.txt] $bench_names 125 offset_mv
} -returnCodes error -match glob -result {*: lsb_mv is not positive: 0*}

test cmp-10.8 {a log of another temperature fails} -body {
    settle::figures [case cmp_log_cold.txt] $bench_names 125 offset_mv
} -returnCodes error -match glob -result {*: ran at -40.0 C, the corner is at 125 C}

test cmp-10.9 {a log without an analysis line fails} -body {
    settle::figures [case cmp_log_no_temp.txt] $bench_names 125 offset_mv
} -returnCodes error -match glob -result {*: no analysis temperature, not an ngspice log}

# command line

test cmp-11.1 {pelgrom on fixtures passes} -body {
    cmp::main [list pelgrom -values [case cmp_values_good.csv] \
                   -pair [file join $root netlist diff_pair.spice] -kit [kit good]]
} -match glob -output {pelgrom at tt on the layout netlist: *
pelgrom: bench 1.196 mV, hand 1.73 mV, ratio 0.692, limit 1.5 either way: ok
} -result {}

test cmp-11.2 {regeneration on fixtures passes} -body {
    cmp::main [list regeneration -log [case cmp_log_good.txt] -deck [case cmp_deck_good.txt] \
                   -cells [file join $root netlist strongarm.spice]]
} -match glob -output {regeneration at ss: *
*gain 73.6; t_int 0.1900 ns, output path 0.0814 ns
regeneration: bench 0.514 ns, hand 0.3982 ns, ratio 1.291, limit 2 either way: ok
} -result {}

test cmp-11.3 {noise on fixtures passes} -body {
    cmp::main [list noise -log [case cmp_log_good.txt]]
} -match glob -output {noise at ss: *
noise: bench 250 uV, hand 233.3 uV, ratio 1.072, limit 2 either way: ok
} -result {}

test cmp-11.4 {a miss names the log and the figure} -body {
    cmp::main [list regeneration -log [case cmp_log_double.txt] -deck [case cmp_deck_good.txt] \
                   -cells [file join $root netlist strongarm.spice]]
} -returnCodes error -match glob -output {*ratio 2.009, limit 2 either way: MISS*} \
    -result {*cmp_log_double.txt: delay_ns is outside a factor of 2 of the hand value}

test cmp-11.5 {noise at a corner that the log was not run at fails} -body {
    cmp::main [list noise -corner ff -log [case cmp_log_good.txt]]
} -returnCodes error -match glob -result {*: ran at 125.0 C, the corner is at -40 C}

test cmp-11.6 {an unknown corner fails} -body {
    cmp::main {noise -corner nokit}
} -returnCodes error -match glob -result {unknown corner "nokit"*}

test cmp-11.7 {an unknown comparison fails} -body {
    cmp::main {offset}
} -returnCodes error -match glob -result {unknown comparison "offset"*}

test cmp-11.8 {a missing values file fails the pelgrom comparison} -body {
    cmp::main [list pelgrom -values [case cmp_values_none.csv] -kit [kit good]]
} -returnCodes error -match glob -result {values file *cmp_values_none.csv not found}

tcltest::cleanupTests
