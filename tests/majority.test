package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root calib majority.tcl]

trace add execution tcltest::cleanupTests enter \
    [list apply {args {set ::failed $::tcltest::numTests(Failed)}}]
trace add execution tcltest::cleanupTests leave \
    [list apply {args {if {$::failed > 0} {exit 1}}}]

# the ff figures of DR19 in w0
set frozen 0.107
set strobe 0.207

# input sigma

test majority-1.1 {the 3-sigma input for K = 1, 3, 5, 9 and 15} -body {
    lmap count {1 3 5 9 15} {format %.2f [majority::input_sigma $count]}
} -result {3.00 2.03 1.62 1.23 0.96}

test majority-1.2 {the majority at that input errs as often as one strobe at 3 sigma} -body {
    set rate [majority::error_rate 9 [majority::tail [majority::input_sigma 9]]]
    expr {abs($rate / [majority::tail 3.0] - 1.0) < 1e-6}
} -result 1

test majority-1.3 {the gaussian tail at 3 sigma} -body {
    format %.6e [majority::tail 3.0]
} -result 1.349898e-03

test majority-1.4 {the binomial sum for three strobes by hand} -body {
    format %.12f [majority::error_rate 3 0.1]
} -result [format %.12f [expr {3 * 0.01 * 0.9 + 0.001}]]

test majority-1.5 {even K fails} -body {
    majority::input_sigma 8
} -returnCodes error -result {K = 8 is even, so a majority can tie}

test majority-1.6 {K = 0 fails} -body {
    majority::input_sigma 0
} -returnCodes error -result {K = 0 is outside 1 to 999}

test majority-1.7 {negative K fails} -body {
    majority::input_sigma -3
} -returnCodes error -result {K = -3 is outside 1 to 999}

test majority-1.8 {a garbled K fails} -body {
    majority::input_sigma 9x
} -returnCodes error -result {K is not an integer: "9x"}

test majority-1.9 {a K that is not a whole number fails} -body {
    majority::input_sigma 9.0
} -returnCodes error -result {K is not an integer: "9.0"}

test majority-1.10 {an empty K fails} -body {
    majority::input_sigma {}
} -returnCodes error -result {K is not an integer: ""}

# combined term, DR19

test majority-2.1 {frozen 0.107 and strobe 0.207 w0 at K = 9} -body {
    format %.2f [majority::three_sigma_input $frozen $strobe 9]
} -result 0.41

test majority-2.2 {without frozen noise the term is the strobe's alone} -body {
    format %.6f [majority::three_sigma_input 0 1.0 5]
} -result [format %.6f [majority::input_sigma 5]]

test majority-2.3 {without strobe noise the term is three frozen sigmas} -body {
    majority::three_sigma_input 0.1 0 9
} -result 0.30000000000000004

test majority-2.4 {a negative frozen sigma fails} -body {
    majority::three_sigma_input -0.107 $strobe 9
} -returnCodes error -result {frozen sigma is negative: -0.107}

test majority-2.5 {a negative strobe sigma fails} -body {
    majority::three_sigma_input $frozen -0.207 9
} -returnCodes error -result {strobe sigma is negative: -0.207}

test majority-2.6 {a garbled sigma fails} -body {
    majority::three_sigma_input 0.1o7 $strobe 9
} -returnCodes error -result {frozen sigma is not a number: "0.1o7"}

test majority-2.7 {an even K fails here too} -body {
    majority::three_sigma_input $frozen $strobe 10
} -returnCodes error -result {K = 10 is even, so a majority can tie}

# headroom, DR16

proc term {} {
    majority::three_sigma_input $::frozen $::strobe 9
}

test majority-3.1 {b4 range less both residues and the term} -body {
    format %.6f [majority::headroom 0.75 0.1 -0.05 $frozen $strobe 9]
} -result [format %.6f [expr {0.75 - 0.1 - 0.05 - [term]}]]

test majority-3.2 {residues count with either sign, in both orders} -body {
    list [majority::headroom 0.75 -0.1 0.05 $frozen $strobe 9] \
        [majority::headroom 0.75 0.05 -0.1 $frozen $strobe 9] \
        [majority::headroom 0.75 0.1 0.05 $frozen $strobe 9]
} -result [lrepeat 3 [majority::headroom 0.75 -0.1 -0.05 $frozen $strobe 9]]

test majority-3.3 {just inside zero headroom} -body {
    set range [expr {0.1 + 0.05 + [term] + 1e-6}]
    expr {[majority::headroom $range 0.1 0.05 $frozen $strobe 9] > 0.0}
} -result 1

test majority-3.4 {just past zero headroom} -body {
    set range [expr {0.1 + 0.05 + [term] - 1e-6}]
    expr {[majority::headroom $range 0.1 0.05 $frozen $strobe 9] < 0.0}
} -result 1

test majority-3.5 {a garbled b4 range fails} -body {
    majority::headroom 0.7.5 0.1 0.05 $frozen $strobe 9
} -returnCodes error -result {b4 range is not a number: "0.7.5"}

test majority-3.6 {a garbled residue fails} -body {
    majority::headroom 0.75 x 0.05 $frozen $strobe 9
} -returnCodes error -result {trim residue is not a number: "x"}

test majority-3.7 {a missing input fails} -body {
    majority::headroom 0.75 0.1 0.05 $frozen $strobe
} -returnCodes error -result {wrong # args: should be "majority::headroom range trim reset frozen strobe count"}

test majority-3.8 {a negative sigma fails} -body {
    majority::headroom 0.75 0.1 0.05 $frozen -0.207 9
} -returnCodes error -result {strobe sigma is negative: -0.207}

tcltest::cleanupTests
