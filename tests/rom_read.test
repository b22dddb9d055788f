package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build tests rom_read]
source [file join $root design sweep.tcl]
source [file join $root rom contents.tcl]

trace add execution tcltest::cleanupTests enter \
    [list apply {args {set ::failed $::tcltest::numTests(Failed)}}]
trace add execution tcltest::cleanupTests leave \
    [list apply {args {if {$::failed > 0} {exit 1}}}]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# access of the stand-in from the 50 % point of the clock edge: its line
# delay, half the 0.1 ns edge less the 0.05 ns to the edge's 50 % point,
# and the 50 % point of a 0.1 ns ramp through 1 kOhm and 0.5 pF
proc known {delay} {
    set tau 0.5
    set ramp 0.1
    expr {$delay + $tau * log(2.0 * $tau / $ramp * (exp($ramp / $tau) - 1.0)) - 0.05}
}

set contents [rom::read_words [file join $root rom contents.hex]]

# the bench at tt on the stand-in holding stored, with the stand-in's
# settings and, where given, another expected-words file in place of the
# committed one; $ROOT is replaced as sign-off replaces it
proc run {name stored {settings {}} {expected ""}} {
    set settings [dict merge {standin_delay 1n slow_bit -1 slow_delay 1n open_latch 0} $settings]
    set lines [split [read_text [file join $::root bench read.sp]] \n]
    set body [string map [list {$ROOT} $::root] [join [lrange $lines 1 end] \n]]
    if {$expected ne ""} {
        set count [regsub -line {^\.include \S+/bench/read_expected\.sp$} $body ".include $expected" body]
        if {$count != 1} {
            error "bench/read.sp: $count includes of read_expected.sp, expected one"
        }
    }
    set deck [list "[lindex $lines 0] at tt" [sweep::header tt]]
    set index 0
    foreach word $stored {
        lappend deck ".param stored_$index=$word"
        incr index
    }
    dict for {key value} $settings {
        lappend deck ".param $key=$value"
    }
    lappend deck ".include [file join $::cases read_rom16x12.spice]" $body
    set folder [file join $::work $name]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $deck \n]
    close $channel
    set ::env(OMP_NUM_THREADS) 1
    cd $folder
    set status [catch {exec ngspice -b run.sp 2>@1} text]
    cd $::root
    set channel [open [file join $folder run.log] w]
    puts -nonewline $channel $text
    close $channel
    if {$status} {
        error "ngspice failed on $name:\n$text"
    }
    return $text
}

# every value printed as "name = number", as sign-off reads them
proc figures {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {[dict exists $result $name]} {
                error "$name printed twice"
            }
            dict set result $name $value
        }
    }
    return $result
}

proc figure {text name} {
    set values [figures $text]
    if {![dict exists $values $name]} {
        error "no $name"
    }
    dict get $values $name
}

proc near {value expected} {
    expr {abs($value / $expected - 1.0) <= 0.01}
}

proc expected_file {name words} {
    set path [file join $::work $name.sp]
    contents::write $path [contents::expected_text $words test]
    return $path
}

proc flipped {words index mask} {
    lset words $index [expr {[lindex $words $index] ^ $mask}]
    return $words
}

file mkdir $work

test rom_read-1.1 {the right contents read sixteen words at the stand-in's delay} -body {
    set text [run right $contents]
    list [figure $text words_ok] [figure $text bit_errors] [near [figure $text access_ns] [known 1.0]]
} -result {16 0 1}

test rom_read-1.2 {one bit of one word flipped reads fifteen words} -body {
    set text [run one_bit [flipped $contents 9 0x010]]
    list [figure $text words_ok] [figure $text bit_errors] [near [figure $text access_ns] [known 1.0]]
} -result {15 1 1}

test rom_read-1.3 {one word inverted reads fifteen words and twelve wrong bits} -body {
    set text [run inverted [flipped $contents 12 0xFFF]]
    list [figure $text words_ok] [figure $text bit_errors]
} -result {15 12}

test rom_read-1.4 {the warm-up read does not count: word 15 flipped} -body {
    set text [run last_word [flipped $contents 15 0x001]]
    list [figure $text words_ok] [figure $text bit_errors]
} -result {15 1}

test rom_read-1.5 {an address latch left open mixes words} -body {
    set text [run open_latch $contents {open_latch 1}]
    expr {[figure $text words_ok] < 16}
} -result 1

# access time

test rom_read-2.1 {access follows a longer delay} -body {
    near [figure [run delay_2n $contents {standin_delay 2n}] access_ns] [known 2.0]
} -result 1

test rom_read-2.2 {the slowest bit sets the access, bit 0 slow} -body {
    near [figure [run slow_bit_0 $contents {slow_bit 0 slow_delay 1.6n}] access_ns] [known 1.6]
} -result 1

test rom_read-2.3 {the slowest bit sets the access, bit 11 slow} -body {
    near [figure [run slow_bit_11 $contents {slow_bit 11 slow_delay 1.6n}] access_ns] [known 1.6]
} -result 1

test rom_read-2.4 {a word whose bits do not change gives no time} -body {
    set words [lreplace $contents 3 3 [lindex $contents 2]]
    set text [run repeated $words {slow_bit 4 slow_delay 1.6n} [expected_file repeated $words]]
    list [figure $text words_ok] [near [figure $text access_ns] [known 1.6]] \
        [regexp -line {^word 3 read 13 expected 13 errors 0, no bit changed$} $text]
} -result {16 1 1}

test rom_read-2.5 {no bit changing at all prints no access time} -body {
    set words [lrepeat 16 1365]
    set text [run constant $words {} [expected_file constant $words]]
    list [figure $text words_ok] [dict exists [figures $text] access_ns] \
        [regexp -line {^no bit changed between words, so no access time$} $text]
} -result {16 0 1}

test rom_read-2.6 {a bit that does not change does not count: a slow bit that never changes} -body {
    set words [lmap word $contents {expr {$word & ~0x800}}]
    set text [run steady_bit $words {slow_bit 11 slow_delay 3n} [expected_file steady_bit $words]]
    list [figure $text words_ok] [near [figure $text access_ns] [known 1.0]]
} -result {16 1}

test rom_read-2.7 {the known delay} -body {
    format %.4f [known 1.0]
} -result 1.3474

tcltest::cleanupTests
