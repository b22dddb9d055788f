package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests rom_logic]

trace add execution tcltest::cleanupTests enter \
    [list apply {args {set ::failed $::tcltest::numTests(Failed)}}]
trace add execution tcltest::cleanupTests leave \
    [list apply {args {if {$::failed > 0} {exit 1}}}]

set vdd 1.8
set period 6.0
# clk crosses half supply 1.05 ns + 6 ns k on the way up and 3 ns later
# on the way down
proc rise {k} {
    expr {1.05 + $::period * $k}
}
proc fall {k} {
    expr {[rise $k] + 3.0}
}

# title, the kit's tt section, the cells, then the body
proc deck {name body {cells {rom_clkbuf rom_alatch rom_decoder}}} {
    set lines [list "rom logic: $name" \
                   ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt" \
                   ".option seed=1" ".temp 27" ".param vdd=$::vdd"]
    foreach cell $cells {
        lappend lines ".include [file join $::root netlist $cell.spice]"
    }
    set folder [file join $::work $name]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [concat $lines $body [list .end]] \n]
    close $channel
    return $folder
}

# one run at a time, one thread each; the log, or an error where ngspice
# failed
proc run {name} {
    set ::env(OMP_NUM_THREADS) 1
    set folder [file join $::work $name]
    set status [catch {exec ngspice -b [file join $folder run.sp] 2>@1} text]
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $text
    close $channel
    if {$status} {
        error "ngspice failed on $name:\n$text"
    }
    return $text
}

proc figure {log name} {
    set found [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" $log]
    if {[llength $found] != 2} {
        error "$name printed [expr {[llength $found] / 2}] times"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        error "$name is not a number: \"$value\""
    }
    return $value
}

proc high {value} {
    expr {$value > 0.9 * $::vdd}
}

proc low {value} {
    expr {$value < 0.1 * $::vdd}
}

# clock buffer loads: precharge pfets, columns and wiring
proc clock {} {
    list "vclk clk 0 pulse(0 {vdd} 1n 0.1n 0.1n 2.9n ${::period}n)" \
        "vvdd vdd 0 {vdd}" \
        "xbuffer clk clkb clkp vdd 0 rom_clkbuf" \
        "cclkp clkp 0 100f" "cclkb clkb 0 60f"
}

# latch: d falls 0.1 ns after the first rising edge and rises 0.1 ns after
# the second, and goes low and high again in the third low phase

set latch_windows {
    hold_1 max 1.05 4.05 hold_1 min 1.05 4.05
    open_0 find 6.9 - hold_0 max 7.05 10.05 hold_0 min 7.05 10.05
    open_1 find 10.9 - open_0b find 11.9 - open_1b find 12.9 -
    hold_1b max 13.05 16.05 hold_1b min 13.05 16.05
}
set latch_expected {hold_1 1 open_0 0 hold_0 0 open_1 1 open_0b 0 open_1b 1 hold_1b 1}

proc latch_deck {} {
    set body [clock]
    lappend body \
        "vd d 0 pwl(0 {vdd} 1.15n {vdd} 1.25n 0 7.15n 0 7.25n {vdd} 11n {vdd} 11.1n 0 12n 0 12.1n {vdd} 13.15n {vdd} 13.25n 0)" \
        "xlatch d clk clkb q qb vdd 0 rom_alatch" "cq q 0 40f" "cqb qb 0 40f" \
        ".control" "set num_threads=1" "tran 5p 17n"
    foreach {name kind from to} $::latch_windows {
        foreach node {q qb} {
            if {$kind eq "find"} {
                lappend body "meas tran ${name}_$node find v($node) at=${from}n"
            } else {
                lappend body "meas tran ${name}_${node}_$kind $kind v($node) from=${from}n to=${to}n"
            }
        }
    }
    lappend body ".endc"
    deck latch $body {rom_clkbuf rom_alatch}
}

# misses of q and qb against the expected levels; a held level is judged
# on the extreme of its window that would show a disturbance
proc latch_misses {log expected} {
    set misses {}
    dict for {name level} $expected {
        foreach node {q qb} want [list $level [expr {!$level}]] {
            if {[string match open_* $name]} {
                set value [figure $log ${name}_$node]
            } else {
                set value [figure $log ${name}_${node}_[expr {$want ? "min" : "max"}]]
            }
            if {![expr {$want ? [high $value] : [low $value]}]} {
                lappend misses "$name $node [format %.3f $value] V"
            }
        }
    }
    return $misses
}

# decoder: three latches on a1..a3, addresses 0 to 7 in turn, each put on
# the latch inputs 0.1 ns after the rising edge of the cycle before, so
# that the next address waits at the inputs through every high phase

proc address_source {bit} {
    set level 0
    set points "0 0"
    for {set k 0} {$k < 8} {incr k} {
        set next [expr {((($k + 1) % 8) >> ($bit - 1)) & 1}]
        if {$next != $level} {
            set start [expr {[rise $k] + 0.1}]
            append points " ${start}n [expr {$level ? "{vdd}" : 0}] [expr {$start + 0.1}]n [expr {$next ? "{vdd}" : 0}]"
            set level $next
        }
    }
    return "va$bit d$bit 0 pwl($points)"
}

proc decoder_deck {} {
    set body [clock]
    foreach bit {1 2 3} {
        lappend body [address_source $bit] \
            "xlatch$bit d$bit clk clkb a$bit a${bit}b vdd 0 rom_alatch" \
            "ca$bit a$bit 0 10f" "ca${bit}b a${bit}b 0 10f"
    }
    set rows [lmap i {0 1 2 3 4 5 6 7} {string cat "wl$i"}]
    lappend body "xdecoder a1 a1b a2 a2b a3 a3b clkp $rows vdd 0 rom_decoder"
    foreach row $rows {
        lappend body "c$row $row 0 60f"
    }
    lappend body ".control" "set num_threads=1" "tran 10p [expr {[rise 8]}]n"
    for {set k 0} {$k < 8} {incr k} {
        foreach row $rows {
            lappend body \
                "meas tran top_${k}_$row max v($row) from=[rise $k]n to=[fall $k]n" \
                "meas tran bottom_${k}_$row min v($row) from=[expr {[rise $k] + 1.0}]n to=[fall $k]n" \
                "meas tran low_${k}_$row max v($row) from=[expr {[fall $k] + 1.0}]n to=[rise [expr {$k + 1}]]n"
        }
    }
    lappend body ".endc"
    deck decoder $body
}

# rows held high through the high phase of cycle k
proc raised {log k} {
    set rows {}
    for {set row 0} {$row < 8} {incr row} {
        if {[high [figure $log bottom_${k}_wl$row]]} {
            lappend rows $row
        }
    }
    return $rows
}

# misses against one expected row per cycle: the row is not held high,
# another row leaves ground while clk is high, or any row while clk is low
proc decoder_misses {log expected} {
    set misses {}
    for {set k 0} {$k < 8} {incr k} {
        set want [lindex $expected $k]
        for {set row 0} {$row < 8} {incr row} {
            if {$row == $want} {
                set value [figure $log bottom_${k}_wl$row]
                if {![high $value]} {
                    lappend misses "cycle $k wl$row low at [format %.3f $value] V"
                }
            } else {
                set value [figure $log top_${k}_wl$row]
                if {![low $value]} {
                    lappend misses "cycle $k wl$row rises to [format %.3f $value] V"
                }
            }
            set value [figure $log low_${k}_wl$row]
            if {![low $value]} {
                lappend misses "cycle $k wl$row at [format %.3f $value] V while clk is low"
            }
        }
    }
    return $misses
}

file mkdir $work
latch_deck
decoder_deck
set latch_log [run latch]
set decoder_log [run decoder]

# latch

test rom_logic-1.1 {the latch passes d while clk is low and holds it while clk is high} -body {
    latch_misses $latch_log $latch_expected
} -result {}

test rom_logic-1.2 {a latch that followed d after the rising edge would be caught} -body {
    llength [latch_misses $latch_log [dict replace $latch_expected hold_1 0 hold_0 1]]
} -result 4

# decoder

test rom_logic-2.1 {each address raises its own wordline while clk is high, and none rises while clk is low} -body {
    decoder_misses $decoder_log {0 1 2 3 4 5 6 7}
} -result {}

test rom_logic-2.2 {one row per cycle} -body {
    lmap k {0 1 2 3 4 5 6 7} {raised $decoder_log $k}
} -result {0 1 2 3 4 5 6 7}

test rom_logic-2.3 {a wrong expected row is rejected} -body {
    decoder_misses $decoder_log {0 1 2 4 4 5 6 7}
} -match glob -result {{cycle 3 wl3 rises to * V} {cycle 3 wl4 low at * V}}

# missing output

test rom_logic-3.1 {a log without the figure fails} -body {
    decoder_misses [string map {bottom_5_wl5 moved} $decoder_log] {0 1 2 3 4 5 6 7}
} -returnCodes error -result {bottom_5_wl5 printed 0 times}

test rom_logic-3.2 {an empty log fails} -body {
    latch_misses "" $latch_expected
} -returnCodes error -result {hold_1_q_min printed 0 times}

test rom_logic-3.3 {a deck whose cell netlist is missing fails} -body {
    deck missing {"xlatch d clk clkb q qb vdd 0 rom_alatch"} {rom_alatch_missing}
    run missing
} -returnCodes error -match glob -result {ngspice failed on missing:*rom_alatch_missing.spice*}

tcltest::cleanupTests
