package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build tests rom_sense]
source [file join $root design rom_sense.tcl]

# the deck includes the schematic by its path from the root
cd $root

trace add execution tcltest::cleanupTests enter \
    [list apply {args {set ::failed $::tcltest::numTests(Failed)}}]
trace add execution tcltest::cleanupTests leave \
    [list apply {args {if {$::failed > 0} {exit 1}}}]

proc log {name} {
    ratio::read_text [file join $::cases rom_sense_log_$name.txt] "log"
}

# log parser

test rom_sense-parse-1 {a good log gives every figure} -body {
    set values [rom_sense::parse [log good] good]
    list [dict size $values] [dict get $values zero_delay] [dict get $values first_sense]
} -result {9 3.475824e-10 1.799937}

test rom_sense-parse-2 {a log whose q never falls has no zero_delay and fails} -body {
    rom_sense::parse [log missing] missing
} -returnCodes error -result {missing: no zero_delay}

test rom_sense-parse-3 {a figure printed twice fails} -body {
    rom_sense::parse [log twice] twice
} -returnCodes error -result {twice: zero_q is printed twice}

test rom_sense-parse-4 {a garbled value fails} -body {
    rom_sense::parse [log garbled] garbled
} -returnCodes error -match glob -result {garbled: zero_delay is not a number*}

test rom_sense-parse-5 {an empty log fails} -body {
    rom_sense::parse "" empty
} -returnCodes error -result {empty: no supply}

# misses

test rom_sense-miss-1 {the good log has no miss at 1.8 V} -body {
    rom_sense::misses [rom_sense::parse [log good] good] 1.8
} -result {}

test rom_sense-miss-2 {q left high after a 0 is a miss} -body {
    set values [rom_sense::parse [log good] good]
    dict set values zero_q 1.7
    rom_sense::misses $values 1.8
} -result {{zero_q: q after reading a 0 is 1.700 V, not below 0.180 V}}

test rom_sense-miss-3 {a sense node that droops through the high phase is a miss} -body {
    set values [rom_sense::parse [log good] good]
    dict set values first_sense 1.5
    rom_sense::misses $values 1.8
} -result {{first_sense: sense of an unprogrammed bitline through the high phase is 1.500 V, not above 1.620 V}}

test rom_sense-miss-4 {a 0 lost in the low phase is a miss} -body {
    set values [rom_sense::parse [log good] good]
    dict set values zero_hold 0.5
    rom_sense::misses $values 1.8
} -result {{zero_hold: q through the low phase after a 0 is 0.500 V, not below 0.180 V}}

test rom_sense-miss-5 {a run at another supply is a miss} -body {
    lindex [rom_sense::misses [rom_sense::parse [log good] good] 1.62] 0
} -result {the supply is 1.800 V, not 1.620 V}

# the schematic in ngspice

foreach corner {tt ss} {
    test rom_sense-run-$corner "the schematic reads 1, 0, 1 and holds each at $corner" -body {
        rom_sense::misses [rom_sense::run $corner [file join $work schematic]] [rom_sense::vdd $corner]
    } -result {}
}

test rom_sense-run-undriven {a column whose forward stage leaves q undriven fails at tt} -setup {
    set folder [file join $work undriven]
    file mkdir $folder
    set text [ratio::read_text [file join $root netlist rom_column.spice] "schematic"]
    set broken [string map {"xforward_pc q " "xforward_pc open_q " "xforward_nc q " "xforward_nc open_q "} $text]
    set path [file join $folder rom_column.spice]
    set channel [open $path w]
    puts -nonewline $channel $broken
    close $channel
} -body {
    list [expr {$broken ne $text}] [catch {rom_sense::run tt $folder $path} message] $message
} -result {1 1 {ngspice at tt: no zero_delay}}

tcltest::cleanupTests
