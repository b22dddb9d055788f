package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root check settle.tcl]

trace add execution tcltest::cleanupTests enter \
    [list apply {args {set ::failed $::tcltest::numTests(Failed)}}]
trace add execution tcltest::cleanupTests leave \
    [list apply {args {if {$::failed > 0} {exit 1}}}]

proc case {name} {
    file join $::cases $name
}

# the schematic run at ss and its switch; the estimates are rise 2.1486 ns
# (pfet) and fall 1.3512 ns (nfet), and R_on of the pfet is 1.58 times the
# nfet's
set bench [dict create full_scale 1.40943 msb_step 0.630753 rise_ns 2.66571 \
               fall_ns 1.81198 msb_settle_ns 2.66571]
set ron [dict create ron_pfet 2813.68 ron_nfet 1779.52 ron_ref 1000 \
             cplate_rise 1.93255 cplate_fall 1.22185 cref 10]
set shunt 200.923
set vref 1.62

proc edges {rise fall} {
    dict replace $::bench rise_ns $rise fall_ns $fall msb_settle_ns [expr {max($rise, $fall)}]
}

proc misses {bench {ron ""}} {
    if {$ron eq ""} {
        set ron $::ron
    }
    lindex [settle::compare $bench $ron $::shunt $::vref] 1
}

# the report line of an edge
proc line {bench edge} {
    set lines [lindex [settle::compare $bench $::ron $::shunt $::vref] 0]
    lsearch -inline -glob $lines "$edge *"
}

proc estimate {edge} {
    lassign [dict get $settle::edges $edge] ron_name plate_name
    set cload [settle::load $::shunt [dict get $::bench msb_step] $::vref [dict get $::ron $plate_name]]
    settle::estimate [dict get $::ron $ron_name] $cload [dict get $::bench msb_step] [dict get $::bench full_scale]
}

# the slower edge at factor times its estimate, the other at half its time
proc at {edge factor} {
    set time [expr {$factor * [estimate $edge]}]
    if {$edge eq "rise"} {
        return [edges $time [expr {$time / 2}]]
    }
    return [edges [expr {$time / 2}] $time]
}

# estimate

test settle-1.1 {the schematic run passes} -body {
    misses $bench
} -result 0

test settle-1.2 {the hand estimates of the schematic run} -body {
    list [format %.4f [estimate rise]] [format %.4f [estimate fall]]
} -result {2.1486 1.3512}

test settle-1.3 {the load is the shunt in series with the rest of top, plus the plate} -body {
    format %.3f [settle::load 200 0.405 1.62 2.0]
} -result 152.000

test settle-1.4 {one time constant to 0.25 lsb} -body {
    format %.4f [settle::estimate 1000 100 0.5 1.28]
} -result [format %.4f [expr {0.1 * log(400)}]]

test settle-1.5 {the bench time doubled fails} -body {
    misses [edges [expr {2 * 2.66571}] 1.81198]
} -result 1

test settle-1.6 {both bench times halved fail} -body {
    misses [edges [expr {2.66571 / 2}] [expr {1.81198 / 2}]]
} -result 1

test settle-1.7 {a step above vref fails} -body {
    settle::load 200 1.7 1.62 2.0
} -returnCodes error -match glob -result {*outside (0, 1)}

test settle-1.8 {a step within the band fails} -body {
    settle::estimate 1000 100 0.001 1.28
} -returnCodes error -match glob -result {*already within the band*}

# limits, on each edge and in both directions

foreach {n edge factor result} {
    1 rise 1.51 1  2 rise 1.49 0  3 rise 0.6623 1  4 rise 0.6711 0
    5 fall 1.51 1  6 fall 1.49 0  7 fall 0.6623 1  8 fall 0.6711 0
} {
    test settle-2.$n "$edge at $factor times its estimate" -body {
        misses [at $edge $factor]
    } -result $result
}

# the slower edge

test settle-3.1 {rise slower than fall is timed against the pfet} -body {
    list [misses [edges 2.66571 2.2]] [line [edges 2.66571 2.2] rise]
} -match glob -result {0 {rise *1.241  slower, ok}}

test settle-3.2 {fall slower than rise is timed against the nfet} -body {
    list [misses [edges 1.0 1.4]] [line [edges 1.0 1.4] fall]
} -match glob -result {0 {fall *1.036  slower, ok}}

test settle-3.3 {the faster edge does not gate} -body {
    line [edges 2.66571 2.2] fall
} -match glob -result {fall *1.628}

test settle-3.4 {equal edges are both timed} -body {
    list [misses [edges 2.0 2.0]] [misses [edges 2.1 2.1]]
} -result {0 1}

# swapped edges and devices

test settle-4.1 {rise and fall exchanged in the bench fails} -body {
    misses [edges 1.81198 2.66571]
} -result 1

test settle-4.2 {pfet and nfet exchanged fails with rise slower} -body {
    misses $bench [dict replace $ron ron_pfet 1779.52 ron_nfet 2813.68]
} -result 1

test settle-4.3 {pfet and nfet exchanged fails with fall slower} -body {
    misses [edges 1.0 1.4] [dict replace $ron ron_pfet 1779.52 ron_nfet 2813.68]
} -result 1

# bench log

test settle-5.1 {a bench log reads its six figures} -body {
    settle::read_bench [case settle_log_good.txt] 125
} -result {full_scale 1.50378 msb_step 0.671084 rise_ns 2.57988 fall_ns 1.80965 msb_settle_ns 2.57988 bit_settle_ns 2.57988}

test settle-5.2 {a missing log fails} -body {
    settle::read_bench [case settle_log_none.txt] 125
} -returnCodes error -match glob -result {*not found}

test settle-5.3 {a log without fall_ns fails} -body {
    settle::read_bench [case settle_log_missing.txt] 125
} -returnCodes error -match glob -result {*: no fall_ns}

test settle-5.4 {rise_ns printed twice fails} -body {
    settle::read_bench [case settle_log_twice.txt] 125
} -returnCodes error -match glob -result {*: rise_ns is printed twice}

test settle-5.5 {an empty rise_ns fails} -body {
    settle::read_bench [case settle_log_garbled.txt] 125
} -returnCodes error -match glob -result {*: rise_ns is not a number: ""}

test settle-5.6 {a zero fall_ns fails} -body {
    settle::read_bench [case settle_log_zero.txt] 125
} -returnCodes error -match glob -result {*: fall_ns is not positive: 0*}

test settle-5.7 {msb_settle_ns on the faster edge fails} -body {
    settle::read_bench [case settle_log_faster.txt] 125
} -returnCodes error -match glob -result {*: msb_settle_ns 1.80965 is not the slower edge, 2.57988 ns}

test settle-5.8 {a log of another temperature fails} -body {
    settle::read_bench [case settle_log_cold.txt] 125
} -returnCodes error -match glob -result {*: ran at -40.0 C, the corner is at 125 C}

test settle-5.9 {a log with no analysis line fails} -body {
    settle::read_bench [case settle_log_no_temp.txt] 125
} -returnCodes error -match glob -result {*: no analysis temperature, not an ngspice log}

test settle-5.10 {a step as large as the full scale fails} -body {
    set path [file join [tcltest::temporaryDirectory] settle_log_step.txt]
    set channel [open $path w]
    puts $channel [string map {"msb_step = 0.671084" "msb_step = 1.50378"} \
                       [ratio::read_text [case settle_log_good.txt] log]]
    close $channel
    settle::read_bench $path 125
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*: msb_step 1.50378 V is not below full_scale 1.50378 V}

# on-resistance log

test settle-6.1 {an on-resistance log reads its six figures} -body {
    settle::read_ron [case settle_ron_good.txt] 125
} -result {ron_pfet 2813.68 ron_nfet 1779.52 ron_ref 1000.0 cplate_rise 1.93255 cplate_fall 1.22185 cref 10.0}

test settle-6.2 {a missing log fails} -body {
    settle::read_ron [case settle_ron_none.txt] 125
} -returnCodes error -match glob -result {*not found}

test settle-6.3 {a log without ron_nfet fails} -body {
    settle::read_ron [case settle_ron_missing.txt] 125
} -returnCodes error -match glob -result {*: no ron_nfet}

test settle-6.4 {ron_pfet printed twice fails} -body {
    settle::read_ron [case settle_ron_twice.txt] 125
} -returnCodes error -match glob -result {*: ron_pfet is printed twice}

test settle-6.5 {a garbled ron_nfet fails} -body {
    settle::read_ron [case settle_ron_garbled.txt] 125
} -returnCodes error -match glob -result {*: ron_nfet is not a number: "1779.52ohm"}

test settle-6.6 {a plate capacitance of the wrong sign fails} -body {
    settle::read_ron [case settle_ron_negative.txt] 125
} -returnCodes error -match glob -result {*: cplate_rise is not positive: -1.93255}

test settle-6.7 {a resistance reference 0.11 % high fails} -body {
    settle::read_ron [case settle_ron_ref_over.txt] 125
} -returnCodes error -match glob -result {*: the 1000 reference reads 1001.1}

test settle-6.8 {a resistance reference 0.09 % high passes} -body {
    dict get [settle::read_ron [case settle_ron_ref_under.txt] 125] ron_ref
} -result 1000.9

test settle-6.9 {a capacitance reference off in scale fails} -body {
    settle::read_ron [case settle_ron_ref_scale.txt] 125
} -returnCodes error -match glob -result {*: the 10 reference reads 1e-14}

test settle-6.10 {a log of another temperature fails} -body {
    settle::read_ron [case settle_ron_good.txt] 27
} -returnCodes error -match glob -result {*: ran at 125.0 C, the corner is at 27 C}

# plate wiring and shunt

test settle-7.1 {wiring on the plate of the ladder and of cxdac} -body {
    set wiring [settle::wiring [case settle_cells_extracted.spice]]
    list [format %.4f [dict get $wiring top]] [format %.4f [dict get $wiring plate]]
} -result {11.6264 21.9188}

test settle-7.2 {a schematic ladder has no wiring} -body {
    settle::wiring [case settle_cells_schematic.spice]
} -result {top 0.0 plate 0.0}

test settle-7.3 {wiring raises the estimate} -body {
    set wiring [settle::wiring [case settle_cells_extracted.spice]]
    set lines [lindex [settle::compare $bench $ron $shunt $vref $wiring] 0]
    lsearch -inline -glob $lines "rise *"
} -match glob -result {rise *153.644 *2.6489   1.006  slower, ok}

test settle-7.4 {a missing cells file fails} -body {
    settle::wiring [case settle_cells_none.spice]
} -returnCodes error -match glob -result {*not found}

test settle-7.5 {cells without the ladder fail} -body {
    settle::wiring [case settle_cells_no_ladder.spice]
} -returnCodes error -match glob -result {*has neither cxc_ladder nor cxdac}

test settle-7.6 {a garbled plate capacitor fails} -body {
    settle::wiring [case settle_cells_garbled.spice]
} -returnCodes error -match glob -result {*: Cw63 is not a capacitance: "1.8e-14x"}

test settle-7.7 {a plate capacitor with no value fails} -body {
    settle::wiring [case settle_cells_short.spice]
} -returnCodes error -match glob -result {*can't parse capacitor*}

test settle-7.8 {the shunt is a units of the corner's MIM} -body {
    set folder [case ratio_mim_good]
    list [expr {[settle::shunt tt "" $folder] / [ratio::unit_ff tt 4 4 $folder]}] \
        [expr {[settle::shunt tt [case ratio_design_a4b12.tcl] $folder] / [ratio::unit_ff tt 4 4 $folder]}]
} -result {5.0 4.0}

# command line

test settle-8.1 {an unknown corner fails} -body {
    settle::main {-corner nokit}
} -returnCodes error -match glob -result {unknown corner "nokit"*}

test settle-8.2 {a missing bench log fails} -body {
    settle::main [list -log [case settle_log_none.txt] -ron [case settle_ron_good.txt] \
                      -cells [case settle_cells_schematic.spice]]
} -returnCodes error -match glob -result {*settle_log_none.txt not found}

test settle-8.3 {a miss exits with an error} -body {
    set path [file join [tcltest::temporaryDirectory] settle_log_double.txt]
    set channel [open $path w]
    puts $channel [string map {2.57988 5.15976} [ratio::read_text [case settle_log_good.txt] log]]
    close $channel
    settle::main [list -log $path -ron [case settle_ron_good.txt] \
                      -cells [case settle_cells_schematic.spice]]
} -cleanup {
    file delete $path
} -returnCodes error -match glob -output {*slower, MISS*} \
    -result {the slower edge is outside a factor of 1.5 of its estimate}

# every bit

# the good log with its text mapped, in a temporary file
proc edited {map} {
    set path [file join [tcltest::temporaryDirectory] settle_log_edited.txt]
    set channel [open $path w]
    puts $channel [string map $map [ratio::read_text [case settle_log_good.txt] log]]
    close $channel
    return $path
}

proc slowest {map} {
    dict get [settle::read_bench [edited $map] 125] bit_settle_ns
}

test settle-9.1 {a bench log reads a line for each bit} -body {
    set lines [settle::bit_lines [case settle_log_good.txt]]
    list [dict size $lines] [dict get $lines 10] [dict get $lines 0]
} -result {11 {2.57988 1.80965} {0.239646 0.246739}}

foreach {n about map result} {
    2 {a lower bit's fall slower than b10}
      {"fall 1.55415 ns" "fall 3.1 ns" "bit_settle_ns = 2.57988" "bit_settle_ns = 3.1"} 3.1
    3 {a lower bit's rise slower than b10}
      {"b9 rise 2.36141" "b9 rise 2.9" "bit_settle_ns = 2.57988" "bit_settle_ns = 2.9"} 2.9
    4 {a lower bit within 1e-5 of b10}
      {"b9 rise 2.36141" "b9 rise 2.57990"} 2.57988
} {
    test settle-9.$n "bit_settle_ns on the slowest edge: $about" -body {
        slowest $map
    } -cleanup {
        file delete [file join [tcltest::temporaryDirectory] settle_log_edited.txt]
    } -result $result
}

foreach {n about map result} {
    5 {b10 while b7's fall is slower}
      {"fall 1.55415 ns" "fall 3.1 ns"} {b7 fall at 3.1 ns}
    6 {b7's fall while b10's rise is slower}
      {"fall 1.55415 ns" "fall 2.4 ns" "bit_settle_ns = 2.57988" "bit_settle_ns = 2.4"} {b10 rise at 2.57988 ns}
    7 {b10 while b9's rise is 5e-5 slower}
      {"b9 rise 2.36141" "b9 rise 2.58"} {b9 rise at 2.58 ns}
} {
    test settle-9.$n "bit_settle_ns on a faster edge fails: $about" -body {
        slowest $map
    } -cleanup {
        file delete [file join [tcltest::temporaryDirectory] settle_log_edited.txt]
    } -returnCodes error -match glob -result "*: bit_settle_ns * is not the slowest edge, $result"
}

foreach {n about map result} {
    8 {a missing bit fails}
      {"b4 rise 0.270156 ns fall 1.09311 ns\n" ""} {*: no line for b4}
    9 {a bit printed twice fails}
      {"b3 rise 0.318099 ns fall 0.97599 ns" "b3 rise 0.318099 ns fall 0.97599 ns\nb3 rise 0.318099 ns fall 0.97599 ns"}
      {*: b3 is printed twice}
    10 {a bit past b10 fails}
      {"b0 rise" "b11 rise 1 ns fall 1 ns\nb0 rise"} {*: b11 is past the top bit b10}
    11 {a garbled bit time fails}
      {"b5 rise 0.586786 ns" "b5 rise 0.586786x ns"} {*: b5 rise is not a number: "0.586786x"}
    12 {a negative bit time fails}
      {"b2 rise 0.310028 ns fall 0.859516 ns" "b2 rise 0.310028 ns fall -0.1 ns"} {*: b2 fall is negative: -0.1}
    13 {a b10 line other than rise_ns fails}
      {"b10 rise 2.57988" "b10 rise 2.6"} {*: b10 rise 2.6 ns and fall 1.80965 ns are not rise_ns 2.57988 and fall_ns 1.80965}
    14 {a b10 line other than fall_ns fails}
      {"b10 rise 2.57988 ns fall 1.80965" "b10 rise 2.57988 ns fall 1.7"} {*: b10 rise 2.57988 ns and fall 1.7 ns are not rise_ns 2.57988 and fall_ns 1.80965}
} {
    test settle-9.$n $about -body {
        settle::read_bench [edited [subst -nocommands -novariables $map]] 125
    } -cleanup {
        file delete [file join [tcltest::temporaryDirectory] settle_log_edited.txt]
    } -returnCodes error -match glob -result $result
}

test settle-9.15 {a bit inside the band reads zero} -body {
    set path [edited {"b0 rise 0.239646 ns fall 0.246739 ns" "b0 rise 0 ns fall 0 ns"}]
    list [dict get [settle::bit_lines $path] 0] [dict get [settle::read_bench $path 125] bit_settle_ns]
} -cleanup {
    file delete $path
} -result {{0.0 0.0} 2.57988}

tcltest::cleanupTests
