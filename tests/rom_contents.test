package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build tests rom_contents]
source [file join $root rom contents.tcl]

trace add execution tcltest::cleanupTests enter \
    [list apply {args {set ::failed $::tcltest::numTests(Failed)}}]
trace add execution tcltest::cleanupTests leave \
    [list apply {args {if {$::failed > 0} {exit 1}}}]

file mkdir $work

proc case {name} {
    file join $::cases $name
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set tt [contents::read_weights [file join $root rom weights_tt.txt]]

# w0 = 1 and w_k = r^k, so that every link ratio is r
proc geometric {r} {
    lmap bit {0 1 2 3 4 5 6 7 8 9 10} {expr {$r ** $bit}}
}

# w1 scaled to value, with w0 keeping r in range
proc scaled_w1 {value} {
    set weights $::tt
    set sum [tcl::mathop::+ {*}[lrange $weights 2 end]]
    lset weights 1 [expr {$value * $sum / 255.0}]
    lset weights 0 [expr {[lindex $weights 1] / 1.5}]
    return $weights
}

# words of weights written as a contents file and read back
proc round_trip {weights name} {
    set path [file join $::work $name.hex]
    contents::write $path [contents::hex_text [contents::words $weights] test]
    rom::read_words $path
}

# largest distance of words 0 to 10 from the scaled weights in 1/16, and of
# word 11 from r in 1/2048
proc distances {weights words} {
    set worst 0.0
    foreach word [lrange $words 0 10] value [xcheck::analog_lsb $weights] {
        set worst [expr {max($worst, abs($word / 16.0 - $value))}]
    }
    list $worst [expr {abs([lindex $words 11] / 2048.0 - [contents::ratio $weights])}]
}

# reading the weights

test rom_contents-1.1 {the committed tt weights} -body {
    list [llength $tt] [lindex $tt 0] [lindex $tt 10]
} -result {11 0.000695445 0.355368}

test rom_contents-1.2 {comments and a blank line are skipped} -body {
    expr {[contents::read_weights [case rom_weights_comments.txt]] eq $tt}
} -result 1

test rom_contents-1.3 {a missing file fails} -body {
    contents::read_weights [case rom_weights_none.txt]
} -returnCodes error -match glob -result {weights file */rom_weights_none.txt not found}

test rom_contents-1.4 {a missing weight fails} -body {
    contents::read_weights [case rom_weights_missing.txt]
} -returnCodes error -match glob -result {*rom_weights_missing.txt: no w7}

test rom_contents-1.5 {a garbled line fails} -body {
    contents::read_weights [case rom_weights_garbled.txt]
} -returnCodes error -match glob -result {*rom_weights_garbled.txt:5: expected "wN = value", got "w3: 0.00441495"}

test rom_contents-1.6 {a garbled number fails} -body {
    contents::read_weights [case rom_weights_number.txt]
} -returnCodes error -match glob -result {*rom_weights_number.txt:7: w5 is not a number: "0.01530x2"}

test rom_contents-1.7 {a weight given twice fails} -body {
    contents::read_weights [case rom_weights_twice.txt]
} -returnCodes error -match glob -result {*rom_weights_twice.txt:13: w4 is given twice}

test rom_contents-1.8 {a twelfth weight fails} -body {
    contents::read_weights [case rom_weights_extra.txt]
} -returnCodes error -match glob -result {*rom_weights_extra.txt:13: w11 is past w10}

test rom_contents-1.9 {a file without weights fails} -body {
    contents::read_weights [case rom_weights_empty.txt]
} -returnCodes error -match glob -result {*rom_weights_empty.txt: no w0}

test rom_contents-1.10 {the script fails on a missing input and writes nothing} -body {
    set hex [file join $work missing.hex]
    file delete $hex
    set status [catch {exec tclsh [file join $root rom contents.tcl] -weights [case rom_weights_none.txt] \
                           -hex $hex -expected [file join $work missing.sp]} message]
    list $status [file exists $hex] [string match "contents: weights file *not found*" $message]
} -result {1 0 1}

# fixed point

test rom_contents-2.1 {a weight just inside Q8.4 passes} -body {
    contents::fixed 255.96874 4 "w"
} -result 4095

test rom_contents-2.2 {a weight just past Q8.4 fails, where it rounds to 256} -body {
    contents::fixed 255.96875 4 "w"
} -returnCodes error -result {w 255.968750 does not fit below 256 in Q8.4}

test rom_contents-2.3 {256 fails} -body {
    contents::fixed 256 4 "w"
} -returnCodes error -result {w 256.000000 does not fit below 256 in Q8.4}

test rom_contents-2.4 {r just inside Q1.11 passes} -body {
    contents::fixed 1.99975 11 "r"
} -result 4095

test rom_contents-2.5 {r just past Q1.11 fails} -body {
    contents::fixed 1.99976 11 "r"
} -returnCodes error -result {r 1.999760 does not fit below 2 in Q1.11}

test rom_contents-2.6 {a value exactly halfway rounds up} -body {
    list [contents::fixed 100.03125 4 "w"] [contents::fixed 0.03125 4 "w"] \
        [contents::fixed [expr {1.0 + 2.0 ** -12}] 11 "r"]
} -result {1601 1 2049}

test rom_contents-2.7 {just below halfway rounds down} -body {
    list [contents::fixed 100.0312 4 "w"] [contents::fixed [expr {1.0 + 0.999 * 2.0 ** -12}] 11 "r"]
} -result {1600 2048}

test rom_contents-2.8 {a negative value fails} -body {
    contents::fixed -0.01 4 "w"
} -returnCodes error -result {w is negative: -0.01}

test rom_contents-2.9 {a garbled value fails} -body {
    contents::fixed 1.2.3 4 "w"
} -returnCodes error -result {w is not a number: "1.2.3"}

# words

test rom_contents-3.1 {a scaled weight just past Q8.4 fails} -body {
    contents::words [scaled_w1 255.9688]
} -returnCodes error -result {scaled w1 255.968800 does not fit below 256 in Q8.4}

test rom_contents-3.2 {a scaled weight just inside Q8.4 passes} -body {
    lindex [contents::words [scaled_w1 255.9687]] 1
} -result 4095

test rom_contents-3.3 {r just past Q1.11 fails} -body {
    contents::words [geometric 1.99976]
} -returnCodes error -result {r 1.999760 does not fit below 2 in Q1.11}

test rom_contents-3.4 {r just inside Q1.11 passes} -body {
    lindex [contents::words [geometric 1.99975]] 11
} -result 4095

test rom_contents-3.5 {r is the mean of the first four link ratios} -body {
    set weights [geometric 1.85]
    lset weights 2 [expr {[lindex $weights 2] * 1.01}]
    set expected [expr {(1.85 + 1.85 * 1.01 + 1.85 / 1.01 + 1.85) / 4.0}]
    format %.12f [expr {[contents::ratio $weights] - $expected}]
} -result 0.000000000000

test rom_contents-3.6 {ten weights fail} -body {
    contents::words [lrange $tt 0 9]
} -returnCodes error -result {analog weights: 10 weights, expected 11}

test rom_contents-3.7 {a zero weight fails} -body {
    contents::words [lreplace $tt 4 4 0]
} -returnCodes error -result {analog weights, bit 4: 0.0 is not positive}

test rom_contents-3.8 {the pattern words} -body {
    lmap word [lrange [contents::words $tt] 12 14] {format %03X $word}
} -result {AAA 555 F0F}

# round trip and checksum

test rom_contents-4.1 {every word of the tt weights read back} -body {
    lassign [distances $tt [round_trip $tt tt]] weight ratio
    list [expr {$weight <= 1.0 / 32}] [expr {$ratio <= 2.0 ** -12}]
} -result {1 1}

test rom_contents-4.2 {every word of a second set read back} -body {
    set weights [geometric 1.9]
    lassign [distances $weights [round_trip $weights geometric]] weight ratio
    list [expr {$weight <= 1.0 / 32}] [expr {$ratio <= 2.0 ** -12}]
} -result {1 1}

test rom_contents-4.3 {the checksum makes the sum 0 modulo 4096} -body {
    lmap weights [list $tt [geometric 1.9] [geometric 1.99975]] {
        expr {[tcl::mathop::+ {*}[contents::words $weights]] % 4096}
    }
} -result {0 0 0}

test rom_contents-4.4 {checksums of small sets} -body {
    list [contents::checksum {4095 1}] [contents::checksum {1}] [contents::checksum {2048 2048 5}]
} -result {0 4095 4091}

test rom_contents-4.5 {the committed contents file is what the generator writes} -body {
    set path [file join $work contents.hex]
    set expected [file join $work read_expected.sp]
    exec tclsh [file join $root rom contents.tcl] -hex $path -expected $expected
    list [expr {[read_text $path] eq [read_text [file join $root rom contents.hex]]}] \
        [expr {[string map [list $path rom/contents.hex] [read_text $expected]] eq [read_text [file join $root bench read_expected.sp]]}]
} -result {1 1}

test rom_contents-4.6 {the committed file reads back within the rounding} -body {
    set words [rom::read_words [file join $root rom contents.hex]]
    lassign [distances $tt $words] weight ratio
    list [llength $words] [expr {$weight <= 1.0 / 32}] [expr {$ratio <= 2.0 ** -12}] \
        [expr {[tcl::mathop::+ {*}$words] % 4096}]
} -result {16 1 1 0}

test rom_contents-4.7 {the file says that it is generated and by what} -body {
    lindex [split [read_text [file join $root rom contents.hex]] \n] 0
} -result {# generated by rom/contents.tcl from rom/weights_tt.txt}

# reading the contents file

test rom_contents-5.1 {fifteen words fail} -body {
    rom::read_words [case rom_hex_short.txt]
} -returnCodes error -match glob -result {*rom_hex_short.txt holds 15 words, not 16}

test rom_contents-5.2 {seventeen words fail} -body {
    rom::read_words [case rom_hex_long.txt]
} -returnCodes error -match glob -result {*rom_hex_long.txt holds 17 words, not 16}

test rom_contents-5.3 {four digits fail} -body {
    rom::read_words [case rom_hex_garbled.txt]
} -returnCodes error -match glob -result {*rom_hex_garbled.txt line 15: "5555" is not three hex digits in upper case}

test rom_contents-5.4 {lower-case digits fail} -body {
    rom::read_words [case rom_hex_lower.txt]
} -returnCodes error -match glob -result {*rom_hex_lower.txt line 4: "00d" is not three hex digits in upper case}

test rom_contents-5.5 {a comment between words fails} -body {
    rom::read_words [case rom_hex_comment.txt]
} -returnCodes error -match glob -result {*rom_hex_comment.txt line 6: comment after the first word}

test rom_contents-5.6 {a missing file fails} -body {
    rom::read_words [case rom_hex_none.txt]
} -returnCodes error -match glob -result {contents file */rom_hex_none.txt not found}

tcltest::cleanupTests
