package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root check agree.tcl]

trace add execution tcltest::cleanupTests enter \
    [list apply {args {set ::failed $::tcltest::numTests(Failed)}}]
trace add execution tcltest::cleanupTests leave \
    [list apply {args {if {$::failed > 0} {exit 1}}}]

proc geometric {w0 ratio} {
    set result {}
    for {set k 0} {$k < 11} {incr k} {
        lappend result [expr {$w0 * $ratio ** $k}]
    }
    return $result
}

# scales weight k and every weight above it, which moves ratio k alone
proc bend {weights k factor} {
    set result {}
    set index 0
    foreach value $weights {
        lappend result [expr {$index >= $k ? $value * $factor : $value}]
        incr index
    }
    return $result
}

set tt [geometric 7.15e-4 1.879]
set ss [geometric 7.61e-4 1.869]
set ff [geometric 6.63e-4 1.891]
set model [dict create tt $tt ss $ss ff $ff]

proc misses {bench} {
    lindex [agree::compare $bench $::model] 1
}

test agree-1.1 {equal weights agree} -body {
    misses $model
} -result 0

test agree-1.2 {one ratio 0.49 % high passes} -body {
    misses [dict replace $model ss [bend $ss 4 1.0049]]
} -result 0

test agree-1.3 {one ratio 0.51 % high fails} -body {
    misses [dict replace $model ss [bend $ss 4 1.0051]]
} -result 1

test agree-1.4 {one ratio 0.51 % low fails} -body {
    misses [dict replace $model ff [bend $ff 9 [expr {1 / 1.0051}]]]
} -result 1

test agree-1.5 {a weight 0.9 % off, ratios equal, passes} -body {
    misses [dict replace $model tt [bend $tt 0 1.009]]
} -result 0

test agree-1.6 {every weight doubled fails on the weights though ratios agree} -body {
    misses [dict replace $model tt [bend $tt 0 2.0]]
} -result 11

test agree-1.7 {one weight doubled fails} -body {
    set doubled [lreplace $tt 5 5 [expr {2 * [lindex $tt 5]}]]
    expr {[misses [dict replace $model tt $doubled]] > 0}
} -result 1

test agree-1.8 {ss and ff swapped fails} -body {
    expr {[misses [dict create tt $tt ss $ff ff $ss]] > 0}
} -result 1

test agree-1.9 {a missing corner fails} -body {
    misses [dict remove $model ff]
} -returnCodes error -match glob -result {*no corner ff*}

test agree-2.1 {worst ratio is the larger error, larger first} -body {
    set bench [bend [bend $tt 2 1.003] 7 1.001]
    lindex [agree::compare [dict replace $model tt $bench] $model] 0 10
} -match glob -result {tt  worst ratio 2 at +0.300 %*}

test agree-2.2 {worst ratio is the larger error, larger last} -body {
    set bench [bend [bend $tt 2 1.001] 7 1.003]
    lindex [agree::compare [dict replace $model tt $bench] $model] 0 10
} -match glob -result {tt  worst ratio 7 at +0.300 %*}

test agree-2.3 {a negative error counts by its size} -body {
    set bench [bend [bend $tt 2 1.002] 7 0.996]
    lindex [agree::compare [dict replace $model tt $bench] $model] 0 10
} -match glob -result {tt  worst ratio 7 at -0.400 %*}

test agree-3.1 {a bench log reads eleven weights} -body {
    set weights [agree::read_log [file join $cases agree_log_good.txt]]
    list [llength $weights] [format %.6f [lindex [ratio::ratios $weights] 3]]
} -result {11 1.870000}

test agree-3.2 {a missing log fails} -body {
    agree::read_log [file join $cases agree_log_none.txt]
} -returnCodes error -match glob -result {*not found*}

test agree-3.3 {a log without w5 fails} -body {
    agree::read_log [file join $cases agree_log_missing.txt]
} -returnCodes error -match glob -result {*no w5*}

test agree-3.4 {a weight printed twice fails} -body {
    agree::read_log [file join $cases agree_log_twice.txt]
} -returnCodes error -match glob -result {*w3 is printed twice*}

test agree-3.5 {a garbled weight fails} -body {
    agree::read_log [file join $cases agree_log_garbled.txt]
} -returnCodes error -match glob -result {*w7 is not a number*}

test agree-3.6 {a twelfth weight fails} -body {
    agree::read_log [file join $cases agree_log_extra.txt]
} -returnCodes error -match glob -result {*weights beyond w10*}

test agree-3.7 {a zero weight fails} -body {
    ratio::ratios {1.0 0 2.0}
} -returnCodes error -match glob -result {*w1 is zero*}

test agree-3.8 {lists of unequal length fail} -body {
    agree::errors {1 2 3} {1 2}
} -returnCodes error -match glob -result {*bench has 3 values, model 2*}

tcltest::cleanupTests
