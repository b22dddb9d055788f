package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root calib xcheck.tcl]

trace add execution tcltest::cleanupTests enter \
    [list apply {args {set ::failed $::tcltest::numTests(Failed)}}]
trace add execution tcltest::cleanupTests leave \
    [list apply {args {if {$::failed > 0} {exit 1}}}]

# links 1 to 4 average 1.85 exactly, in mV
set analog {1.0 1.84 3.404 6.3314 11.713090 21.93 41.2 77.5 145.7 273.6 512.8}
set mean [expr {(1.84 + 3.404 / 1.84 + 6.3314 / 3.404 + 11.713090 / 6.3314) / 4.0}]

proc ones {} {
    lrepeat 11 1.0
}

# ratio error

test xcheck-1.1 {the mean of the first four ratios} -body {
    format %.6f [xcheck::ratio_error $mean $analog]
} -result 0.000000

test xcheck-1.2 {a signed error in percent} -body {
    list [format %.4f [xcheck::ratio_error [expr {$mean * 1.003}] $analog]] \
        [format %.4f [xcheck::ratio_error [expr {$mean * 0.997}] $analog]]
} -result {0.3000 -0.3000}

test xcheck-1.3 {just inside 0.5 % above and below} -body {
    lmap factor {1.004999 0.995001} {xcheck::ratio_miss [xcheck::ratio_error [expr {$mean * $factor}] $analog]}
} -result {0 0}

test xcheck-1.4 {just past 0.5 % above and below} -body {
    lmap factor {1.005001 0.994999} {xcheck::ratio_miss [xcheck::ratio_error [expr {$mean * $factor}] $analog]}
} -result {1 1}

test xcheck-1.5 {the unit of the analog weights does not matter} -body {
    format %.9f [expr {[xcheck::ratio_error 1.86 $analog] - [xcheck::ratio_error 1.86 [lmap value $analog {expr {$value * 7e-4}}]]}]
} -result 0.000000000

test xcheck-1.6 {ten analog weights fail} -body {
    xcheck::ratio_error 1.85 [lrange $analog 0 9]
} -returnCodes error -result {analog weights: 10 weights, expected 11}

test xcheck-1.7 {a garbled analog weight fails} -body {
    xcheck::ratio_error 1.85 [lreplace $analog 3 3 6.33l4]
} -returnCodes error -result {analog weights, bit 3 is not a number: "6.33l4"}

test xcheck-1.8 {a garbled r fails} -body {
    xcheck::ratio_error 1,85 $analog
} -returnCodes error -result {r is not a number: "1,85"}

test xcheck-1.9 {a zero analog weight fails} -body {
    xcheck::ratio_error 1.85 [lreplace $analog 0 0 0]
} -returnCodes error -result {analog weights, bit 0: 0.0 is not positive}

# analog weights in LSB

test xcheck-2.1 {bits 2 to 10 sum to 255} -body {
    set lsb [xcheck::analog_lsb $analog]
    list [format %.9f [tcl::mathop::+ {*}[lrange $lsb 2 end]]] \
        [format %.9f [expr {[lindex $lsb 1] / [lindex $lsb 0]}]]
} -result {255.000000000 1.840000000}

test xcheck-2.2 {equal weights} -body {
    lindex [xcheck::analog_lsb [ones]] 0
} -result [expr {255.0 / 9}]

test xcheck-2.3 {twelve weights fail} -body {
    xcheck::analog_lsb [concat $analog 1000.0]
} -returnCodes error -result {analog weights: 12 weights, expected 11}

# weight error

proc off {bit amount} {
    set values [ones]
    lset values $bit [expr {1.0 + $amount}]
    return $values
}

test xcheck-3.1 {just inside 0.2 LSB} -body {
    lassign [xcheck::weight_error [off 6 0.199999] [ones]] worst bit
    list [format %.6f $worst] $bit [xcheck::weight_miss $worst]
} -result {0.199999 6 0}

test xcheck-3.2 {just past 0.2 LSB} -body {
    lassign [xcheck::weight_error [off 6 0.200001] [ones]] worst bit
    list [format %.6f $worst] $bit [xcheck::weight_miss $worst]
} -result {0.200001 6 1}

test xcheck-3.3 {just past 0.2 LSB below the analog weight} -body {
    lassign [xcheck::weight_error [ones] [off 2 0.200001]] worst bit
    list [format %.6f $worst] $bit [xcheck::weight_miss $worst]
} -result {0.200001 2 1}

test xcheck-3.4 {the larger difference wins on the higher bit} -body {
    set digital [ones]
    lset digital 1 1.1
    lset digital 9 0.7
    xcheck::weight_error $digital [ones]
} -result {0.30000000000000004 9}

test xcheck-3.5 {the larger difference wins on the lower bit} -body {
    set digital [ones]
    lset digital 1 0.7
    lset digital 9 1.1
    xcheck::weight_error $digital [ones]
} -result {0.30000000000000004 1}

test xcheck-3.6 {the two lists swapped give the same worst} -body {
    set digital [ones]
    lset digital 4 1.15
    lset digital 8 1.05
    list [xcheck::weight_error $digital [ones]] [xcheck::weight_error [ones] $digital]
} -result {{0.1499999999999999 4} {0.1499999999999999 4}}

test xcheck-3.7 {a short digital list fails} -body {
    xcheck::weight_error [lrange [ones] 1 end] [ones]
} -returnCodes error -result {digital weights: 10 weights, expected 11}

test xcheck-3.8 {a garbled analog list fails} -body {
    xcheck::weight_error [ones] [lreplace [ones] 10 10 {}]
} -returnCodes error -result {analog weights, bit 10 is not a number: ""}

test xcheck-3.9 {a garbled difference fails the limit} -body {
    xcheck::weight_miss 0.2x
} -returnCodes error -result {weight error is not a number: "0.2x"}

tcltest::cleanupTests
