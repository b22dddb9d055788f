package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root design ratio.tcl]

# tcltest exits 0 even after a failure, so the count is kept and becomes
# the exit status
trace add execution tcltest::cleanupTests enter \
    [list apply {args {set ::failed $::tcltest::numTests(Failed)}}]
trace add execution tcltest::cleanupTests leave \
    [list apply {args {if {$::failed > 0} {exit 1}}}]

# helpers

proc within {expected actual} {
    lassign $expected value tolerance
    if {[llength $actual] != 1 || ![string is double -strict $actual]} {
        return 0
    }
    expr {abs($actual - $value) <= $tolerance}
}
tcltest::customMatch within within

# every value of a list within the tolerance of one value
proc within_all {expected actual} {
    lassign $expected value tolerance
    foreach item $actual {
        if {![string is double -strict $item] || abs($item - $value) > $tolerance} {
            return 0
        }
    }
    expr {[llength $actual] > 0}
}
tcltest::customMatch within-all within_all

proc deviation {values reference} {
    set worst 0.0
    foreach value $values {
        set worst [expr {max($worst, abs($value - $reference))}]
    }
    return $worst
}

proc relative_deviation {values references} {
    set worst 0.0
    foreach value $values reference $references {
        set worst [expr {max($worst, abs($value / $reference - 1.0))}]
    }
    return $worst
}

proc all_below {low high} {
    foreach a $low b $high {
        if {!($a < $b)} {
            return 0
        }
    }
    return 1
}

proc window_with {args} {
    ratio::window [dict merge {n 8 m 1 n_msb 1 r_msb 2 epsilon 0.05} $args]
}

set defaults {n 8 m 1 n_msb 1 r_msb 2 epsilon 0.05}
# a per-link dict from per-link lists, or from one value for every link
proc per_link {xc_plate c_plate cross vss} {
    set par {}
    foreach key {xc_plate c_plate cross vss} {
        set last [expr {$key in {xc_plate cross} ? 9 : 10}]
        set values [set $key]
        if {[llength $values] == 1} {
            set values [lrepeat [expr {$last + 1}] $values]
        }
        for {set k 0} {$k <= $last} {incr k} {
            dict set par $key$k [lindex $values $k]
        }
    }
    return $par
}

set zero [per_link 0 0 0 0]
set good [per_link [concat 2.61 [lrepeat 9 2.83]] 2.23 1.38 \
              {37.72 32.15 29.10 29.10 29.10 29.10 29.10 29.10 29.10 29.11 40.25}]
set devices {tt 0.6316 ss 0.7044 ff 0.5616}
set ideal [ratio::window]

# window

test ratio-window-1 {x matches the thesis value} -body {
    dict get [ratio::window] x
} -match within -result {2.464 0.001}

test ratio-window-2 {r_min, equation 5.13} -body {
    dict get [ratio::window] r_min
} -match within -result {1.834008 1e-6}

test ratio-window-3 {r_max, equation 5.8} -body {
    dict get [ratio::window] r_max
} -match within -result {1.909091 1e-6}

test ratio-window-4 {r_nom is the arithmetic mean} -body {
    dict get [ratio::window] r_nom
} -match within -result {1.871550 1e-6}

test ratio-window-5 {C_imp over C, equation 5.18} -body {
    dict get [ratio::window] cimp
} -match within -result {1.147 0.001}

test ratio-window-6 {r_geo is the geometric mean} -body {
    dict with ideal {expr {$r_geo - sqrt($r_min * $r_max)}}
} -match within -result {0 1e-12}

test ratio-window-7 {the same defaults given explicitly} -body {
    expr {[ratio::window $defaults] eq $ideal}
} -result 1

test ratio-window-8 {C_imp makes a link ratio of r_nom, equation 5.16} -body {
    dict with ideal {expr {1.0 + 1.0 / $cimp}}
} -match within -result [list [dict get $ideal r_nom] 1e-12]

# window limits

test ratio-limit-1 {epsilon at 0 fails} -body {
    window_with epsilon 0
} -returnCodes error -match glob -result {*epsilon*}

test ratio-limit-2 {negative epsilon fails} -body {
    window_with epsilon -0.01
} -returnCodes error -match glob -result {*epsilon*}

test ratio-limit-3 {epsilon 0.001 passes} -body {
    dict get [window_with epsilon 0.001] r_max
} -match within -result [list [expr {2.002 / 1.002}] 1e-12]

test ratio-limit-4 {n_msb = n + 1 fails} -body {
    window_with n_msb 9
} -returnCodes error -match glob -result {*n_msb*}

test ratio-limit-5 {n_msb = n passes} -body {
    dict get [window_with n_msb 8] r_min
} -match within -result {1.0 1e-12}

test ratio-limit-6 {n_msb at 0 fails} -body {
    window_with n_msb 0
} -returnCodes error -match glob -result {*n_msb*}

test ratio-limit-7 {r_msb at 1 fails} -body {
    window_with r_msb 1
} -returnCodes error -match glob -result {*r_msb*}

test ratio-limit-8 {r_msb 1.001 passes} -body {
    dict get [window_with r_msb 1.001] r_min
} -match within -result {1.834008 1e-6}

test ratio-limit-9 {r_msb 1.001 passes where it sets r_min} -body {
    dict get [window_with n_msb 2 r_msb 1.001 epsilon 0.0001] r_min
} -match within -result [list [expr {2.0 * 1.001 ** (-1.0 / 7.0)}] 1e-12]

test ratio-limit-10 {n at 0 fails} -body {
    window_with n 0
} -returnCodes error -match glob -result {*n must*}

test ratio-limit-11 {negative m fails} -body {
    window_with m -1
} -returnCodes error -match glob -result {*m must*}

test ratio-limit-12 {m at 0 passes} -body {
    dict get [window_with m 0 n_msb 2 r_msb 4] r_min
} -match within -result [list [expr {32.0 ** (1.0 / 6.0)}] 1e-12]

test ratio-limit-13 {an empty window fails} -body {
    window_with epsilon 1
} -returnCodes error -match glob -result {*empty window*}

test ratio-limit-14 {n_msb = n with m = 0 leaves no link and fails} -body {
    window_with m 0 n_msb 8
} -returnCodes error -match glob -result {*link*}

test ratio-input-1 {a missing parameter fails} -body {
    ratio::window {n 8 m 1 n_msb 1 r_msb 2}
} -returnCodes error -match glob -result {*missing*epsilon*}

test ratio-input-2 {a non-numeric parameter fails} -body {
    window_with epsilon five
} -returnCodes error -match glob -result {*epsilon is not a number*}

test ratio-input-3 {a fractional n fails} -body {
    window_with n 8.5
} -returnCodes error -match glob -result {*n is not an integer*}

test ratio-input-4 {an unknown parameter fails} -body {
    window_with eps 0.05
} -returnCodes error -match glob -result {*unknown*eps*}

test ratio-input-5 {a leading zero is decimal} -body {
    expr {[window_with n 08] eq $ideal}
} -result 1

# MIM unit

test ratio-unit-1 {tt unit} -body {
    ratio::unit_ff tt
} -match within -result {34.44 0.0344}

test ratio-unit-2 {ss unit} -body {
    ratio::unit_ff ss
} -match within -result {40.19 0.0402}

test ratio-unit-3 {ff unit} -body {
    ratio::unit_ff ff
} -match within -result {29.27 0.0293}

test ratio-unit-4 {a 2 um unit moves by +21.6% at ss} -body {
    expr {100.0 * ([ratio::unit_ff ss 2 2] / [ratio::unit_ff tt 2 2] - 1.0)}
} -match within -result {21.6 0.05}

test ratio-unit-5 {a 2 um unit moves by -18.7% at ff} -body {
    expr {100.0 * ([ratio::unit_ff ff 2 2] / [ratio::unit_ff tt 2 2] - 1.0)}
} -match within -result {-18.7 0.05}

test ratio-unit-6 {an unknown corner fails} -body {
    ratio::unit_ff sf
} -returnCodes error -match glob -result {*unknown corner*}

test ratio-unit-7 {a garbled parameter file fails} -body {
    ratio::unit_ff tt 4 4 [file join $cases ratio_mim_garbled]
} -returnCodes error -match glob -result {*can't parse sw_cap_mim_ca*}

test ratio-unit-8 {a parameter file from a folder} -body {
    ratio::unit_ff tt 4 4 [file join $cases ratio_mim_good]
} -match within -result {25.0 1e-9}

test ratio-unit-9 {a missing parameter file fails} -body {
    ratio::unit_ff ss 4 4 [file join $cases ratio_mim_good]
} -returnCodes error -match glob -result {*parameters_cap_high.spice not found*}

test ratio-unit-10 {an unset PDK_ROOT fails} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    ratio::unit_ff tt
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {*PDK_ROOT is not set*}

# parasitic file

test ratio-parasitic-1 {a good file} -body {
    set read [ratio::parasitic [file join $cases ratio_parasitic_good.txt]]
    set same [expr {[lsort [dict keys $read]] eq [lsort [dict keys $good]]}]
    dict for {key value} $good {
        if {[dict get $read $key] != $value} {
            set same 0
        }
    }
    set same
} -result 1

test ratio-parasitic-2 {a missing file fails} -body {
    ratio::parasitic [file join $cases ratio_parasitic_absent.txt]
} -returnCodes error -match glob -result {*not found*}

test ratio-parasitic-3 {a missing key fails} -body {
    ratio::parasitic [file join $cases ratio_parasitic_missing_key.txt]
} -returnCodes error -match glob -result {*has no "vss10"*}

test ratio-parasitic-4 {a non-numeric value fails} -body {
    ratio::parasitic [file join $cases ratio_parasitic_nonnumeric.txt]
} -returnCodes error -match glob -result {*cross4 is not a number*}

test ratio-parasitic-5 {an unknown key fails with its line} -body {
    ratio::parasitic [file join $cases ratio_parasitic_unknown_key.txt]
} -returnCodes error -match glob -result {*ratio_parasitic_unknown_key.txt:43: unknown key "vss11"*}

test ratio-parasitic-6 {a value of -0.001 fails} -body {
    ratio::parasitic [file join $cases ratio_parasitic_negative.txt]
} -returnCodes error -match glob -result {*vss3 is negative*}

test ratio-parasitic-7 {a value of 0 passes} -body {
    dict get [ratio::parasitic [file join $cases ratio_parasitic_zero.txt]] vss3
} -result 0.0

test ratio-parasitic-8 {a key given twice fails with its line} -body {
    ratio::parasitic [file join $cases ratio_parasitic_twice.txt]
} -returnCodes error -match glob -result {*ratio_parasitic_twice.txt:43: "c_plate3" is given twice*}

test ratio-parasitic-9 {a garbled line fails with its line} -body {
    ratio::parasitic [file join $cases ratio_parasitic_garbled.txt]
} -returnCodes error -match glob -result {*ratio_parasitic_garbled.txt:1: expected "key value"*}

test ratio-parasitic-10 {the old unit keys fail} -body {
    ratio::check_parasitic {plate 1.74 bottom 2.0 top 0.39 node 3.0} "old"
} -returnCodes error -match glob -result {*unknown key "plate"*}

test ratio-parasitic-11 {the per-unit keys of one value for all links fail} -body {
    ratio::parasitic [file join $cases ratio_parasitic_per_unit.txt]
} -returnCodes error -match glob -result {*ratio_parasitic_per_unit.txt:1: unknown key "xc_plate"*}

test ratio-parasitic-12 {xc_plate10 and cross10 do not exist} -body {
    ratio::check_parasitic [dict replace $good cross10 1.0] "extra"
} -returnCodes error -match glob -result {*unknown key "cross10"*}

# device file

test ratio-device-1 {a good file} -body {
    ratio::device [file join $cases ratio_device_good.txt]
} -result {tt 0.6316 ss 0.7044 ff 0.5616}

test ratio-device-2 {a missing file fails} -body {
    ratio::device [file join $cases ratio_device_absent.txt]
} -returnCodes error -match glob -result {*device file * not found*}

test ratio-device-3 {a missing corner fails} -body {
    ratio::device [file join $cases ratio_device_missing.txt]
} -returnCodes error -match glob -result {*has no "ff"*}

test ratio-device-4 {a garbled line fails with its line} -body {
    ratio::device [file join $cases ratio_device_garbled.txt]
} -returnCodes error -match glob -result {*ratio_device_garbled.txt:3: expected "key value"*}

test ratio-device-5 {a value of -0.001 fails} -body {
    ratio::device [file join $cases ratio_device_negative.txt]
} -returnCodes error -match glob -result {*ss is negative*}

test ratio-device-6 {a value of 0 passes} -body {
    dict get [ratio::device [file join $cases ratio_device_zero.txt]] ss
} -result 0.0

test ratio-device-7 {a corner the cxdac corners do not have fails} -body {
    ratio::device [file join $cases ratio_device_unknown.txt]
} -returnCodes error -match glob -result {*:4: unknown key "sf"*}

test ratio-device-8 {a corner given twice fails} -body {
    ratio::device [file join $cases ratio_device_twice.txt]
} -returnCodes error -match glob -result {*:4: "tt" is given twice*}

test ratio-device-9 {a non-numeric value fails} -body {
    ratio::device [file join $cases ratio_device_nonnumeric.txt]
} -returnCodes error -match glob -result {*ss is not a number*}

# linear solve

test ratio-gauss-1 {a system that needs a row swap} -body {
    set solution [concat {*}[ratio::gauss {{0 2 1} {1 1 0} {2 0 3}} {{7 2} {3 -0.5} {11 1}}]]
    set worst 0.0
    foreach value $solution expected {1 -1 2 0.5 3 1} {
        set worst [expr {max($worst, abs($value - $expected))}]
    }
    set worst
} -match within -result {0 1e-12}

test ratio-gauss-2 {a singular matrix fails} -body {
    ratio::gauss {{1 2} {2 4}} {{1} {2}}
} -returnCodes error -match glob -result {*singular*}

# ladder

test ratio-ladder-1 {eleven weights, MSB heaviest} -body {
    set weights [ratio::weights 4 12 5 1 $good 34.4]
    list [llength $weights] [expr {[lindex $weights end] == [lindex [lsort -real $weights] end]}]
} -result {11 1}

test ratio-ladder-2 {x and C_imp with no parasitics give r_nom on every link} -body {
    dict with ideal {
        deviation [ratio::ratios [ratio::weights 1 $x $cimp 0 $zero 34.4]] $r_nom
    }
} -match within -result {0 1e-6}

test ratio-ladder-3 {a series pair is half a unit of termination} -body {
    dict with ideal {
        deviation [ratio::ratios [ratio::weights 1 $x [expr {$cimp - 0.5}] 1 $zero 34.4]] $r_nom
    }
} -match within -result {0 1e-6}

test ratio-ladder-4 {ideal ratios hold at every kit corner} -body {
    set worst 0.0
    foreach corner {tt ss ff} {
        dict with ideal {
            set ratios [ratio::ratios [ratio::ladder 1 $x $cimp 0 $zero $corner]]
            set worst [expr {max($worst, [deviation $ratios $r_nom])}]
        }
    }
    set worst
} -match within -result {0 1e-6}

test ratio-ladder-5 {doubling the unit leaves ratios unchanged without parasitics} -body {
    relative_deviation [ratio::ratios [ratio::weights 4 12 5 1 $zero 68.8]] \
        [ratio::ratios [ratio::weights 4 12 5 1 $zero 34.4]]
} -match within -result {0 1e-12}

test ratio-ladder-6 {doubling the unit and every parasitic leaves weights unchanged} -body {
    set double {}
    dict for {key value} $good {
        dict set double $key [expr {2.0 * $value}]
    }
    relative_deviation [ratio::weights 4 12 5 1 $double 68.8] \
        [ratio::weights 4 12 5 1 $good 34.4]
} -match within -result {0 1e-12}

# the load L below node k is term at node 0 and b (a + L) / (a + b + L)
# above, and w(k+1)/w(k) = (a + b + L) / b. With a 1 and b 2 only term 1
# keeps L at 1, so every ratio is 2.
test ratio-ladder-7 {a 1, b 2, term 1 without parasitics gives every ratio 2} -body {
    deviation [ratio::ratios [ratio::weights 1 2 1 0 $zero 34.4]] 2.0
} -match within -result {0 1e-9}

test ratio-ladder-8 {a 1, b 2, term 2 gives 2.5 and 2.1 on the two lowest links} -body {
    set ratios [ratio::ratios [ratio::weights 1 2 2 0 $zero 34.4]]
    expr {max(abs([lindex $ratios 0] - 2.5), abs([lindex $ratios 1] - 2.1))}
} -match within -result {0 1e-9}

test ratio-ladder-9 {cross injection raises w0 to w9 over the same C as plain load, w10 equal} -body {
    set cross 1.16
    set injected [ratio::weights 4 11 5 0 [per_link 0 0 $cross 0] 34.4]
    set loaded [ratio::weights 4 11 5 0 [per_link 0 0 0 [concat 0 [lrepeat 10 $cross]]] 34.4]
    list [all_below [lrange $loaded 0 9] [lrange $injected 0 9]] \
        [expr {abs([lindex $injected 10] / [lindex $loaded 10] - 1.0) < 1e-12}]
} -result {1 1}

test ratio-ladder-10 {cross lowers w10, which it only loads, and raises w9} -body {
    set without [ratio::weights 4 11 5 0 $zero 34.4]
    set with [ratio::weights 4 11 5 0 [per_link 0 0 1.16 0] 34.4]
    list [expr {[lindex $with 10] < [lindex $without 10]}] \
        [expr {[lindex $with 9] > [lindex $without 9]}]
} -result {1 1}

test ratio-ladder-11 {without cross a large vss5 leaves w5/w4 and below, raises w6/w5 and above, less at each step} -body {
    set low [ratio::ratios [ratio::weights 4 11 5 0 $zero 34.4]]
    set high [ratio::ratios [ratio::weights 4 11 5 0 [dict replace $zero vss5 100.0] 34.4]]
    set rises [lmap a [lrange $low 5 9] b [lrange $high 5 9] {expr {$b - $a}}]
    set same [deviation [lmap a [lrange $low 0 4] b [lrange $high 0 4] {expr {$b - $a}}] 0.0]
    list [expr {$same < 1e-12}] [all_below {0 0 0 0 0} $rises] \
        [all_below [lrange $rises 1 end] [lrange $rises 0 end-1]]
} -result {1 1 1}

test ratio-ladder-12 {with cross a large vss5 raises w5/w4 slightly and w6/w5 ten times more, leaves w4/w3 and below} -body {
    set low [ratio::ratios [ratio::weights 4 11 5 0 $good 34.4]]
    set high [ratio::ratios [ratio::weights 4 11 5 0 [dict replace $good vss5 100.0] 34.4]]
    set below [lmap a [lrange $low 0 3] b [lrange $high 0 3] {expr {abs($b - $a)}}]
    set lower [expr {[lindex $high 4] - [lindex $low 4]}]
    set upper [expr {[lindex $high 5] - [lindex $low 5]}]
    list [expr {[deviation $below 0.0] < 1e-12}] [expr {$lower > 0}] [expr {$upper > 10.0 * $lower}]
} -result {1 1 1}

test ratio-ladder-13 {larger vss on every interior node raises every interior ratio} -body {
    set low [ratio::ratios [ratio::weights 4 12 5 1 $good 34.4]]
    set more $good
    for {set k 1} {$k <= 9} {incr k} {
        dict set more vss$k [expr {[dict get $good vss$k] + 3.0}]
    }
    set high [ratio::ratios [ratio::weights 4 12 5 1 $more 34.4]]
    all_below [lrange $low 1 8] [lrange $high 1 8]
} -result 1

test ratio-ladder-14 {ss ratios lie below ff ratios with parasitics} -body {
    set ss [ratio::ratios [ratio::ladder 4 12 5 1 $good ss]]
    set ff [ratio::ratios [ratio::ladder 4 12 5 1 $good ff]]
    all_below $ss $ff
} -result 1

test ratio-ladder-15 {a bad parasitic dict fails} -body {
    ratio::weights 4 12 5 1 [dict remove $good vss7] 34.4
} -returnCodes error -match glob -result {*has no "vss7"*}

test ratio-ladder-16 {a fractional pair count fails} -body {
    ratio::weights 4 12 5 0.5 $zero 34.4
} -returnCodes error -match glob -result {*pairs is not an integer*}

test ratio-ladder-17 {a parasitic of -0.001 fails} -body {
    ratio::weights 4 12 5 1 [dict replace $good cross7 -0.001] 34.4
} -returnCodes error -match glob -result {*cross7 is negative*}

test ratio-ladder-18 {a parasitic of 0 passes} -body {
    llength [ratio::weights 4 12 5 1 [dict replace $good cross7 0] 34.4]
} -result 11

# with c_plate = xc_plate = 10 fF per unit on every link and no other
# wiring, every unit of C and xC is 40 fF, so 4 termination units of 30 fF
# are 3 of 40 fF
test ratio-ladder-19 {a uniform per-link case equals the ladder of the per-unit model} -body {
    relative_deviation [ratio::weights 1 2 4 0 [per_link 10 10 0 0] 30.0] \
        [ratio::weights 1 2 3 0 $zero 40.0]
} -match within -result {0 1e-12}

# from the load rule above: with xc_plate3 at one unit the series C of link
# 3 is 4 units, so w4/w3 = (1 + 4 + 1) / 4 and the load below node 4 is
# 4 * 2 / 6, so w5/w4 = (1 + 2 + 4/3) / 2; links below are untouched
test ratio-ladder-20 {xc_plate acts on its own link only} -body {
    set ratios [ratio::ratios [ratio::weights 1 2 1 0 \
                                   [per_link {0 0 0 10 0 0 0 0 0 0} 0 0 0] 10.0]]
    list [deviation [lrange $ratios 0 2] 2.0] [expr {[lindex $ratios 3] - 1.5}] \
        [expr {[lindex $ratios 4] - 13.0 / 6.0}]
} -match within-all -result {0 1e-9}

test ratio-ladder-21 {the device adds to every node as vss does} -body {
    set vss {37.72 32.15 29.10 29.10 29.10 29.10 29.10 29.10 29.10 29.11 40.25}
    set more [lmap value $vss {expr {$value + 0.7}}]
    relative_deviation [ratio::weights 5 14 7 0 $good 34.4 0.7] \
        [ratio::weights 5 14 7 0 [per_link [concat 2.61 [lrepeat 9 2.83]] 2.23 1.38 $more] 34.4]
} -match within -result {0 1e-12}

test ratio-ladder-22 {a larger device lowers every interior ratio less than it lowers w10} -body {
    set without [ratio::weights 5 14 7 0 $good 34.4 0]
    set with [ratio::weights 5 14 7 0 $good 34.4 10.0]
    all_below [lmap a $with b $without {expr {$a / $b}}] [lrepeat 11 1.0]
} -result 1

test ratio-ladder-23 {a device of -0.001 fF fails} -body {
    ratio::weights 5 14 7 0 $good 34.4 -0.001
} -returnCodes error -match glob -result {*device capacitance must not be negative*}

test ratio-ladder-24 {a device of 0 passes} -body {
    llength [ratio::weights 5 14 7 0 $good 34.4 0]
} -result 11

test ratio-ladder-25 {a non-numeric device fails} -body {
    ratio::weights 5 14 7 0 $good 34.4 0.7fF
} -returnCodes error -match glob -result {*device capacitance is not a number*}

test ratio-ratios-1 {ratios of adjacent weights} -body {
    ratio::ratios {1 2 6}
} -result {2.0 3.0}

# extremes

test ratio-extremes-1 {ascending values} -body {
    ratio::extremes {1.85 1.87 1.90}
} -result {1.85 1.9}

test ratio-extremes-2 {descending values} -body {
    ratio::extremes {1.90 1.87 1.85}
} -result {1.85 1.9}

test ratio-extremes-3 {both extremes in the middle} -body {
    ratio::extremes {1.87 1.90 1.85 1.88}
} -result {1.85 1.9}

test ratio-extremes-4 {an empty list fails} -body {
    ratio::extremes {}
} -returnCodes error -match glob -result {*no values*}

# design file

proc design_case {name} {
    ratio::design [file join $::cases ratio_design_$name.tcl]
}

test ratio-design-1 {a good file} -body {
    design_case a4b12
} -result {a 4 b 12 term 5 pairs 1 rep 12 unit_w 4.0 unit_l 4.0 tuned {}}

test ratio-design-2 {a missing file fails} -body {
    design_case absent
} -returnCodes error -match glob -result {design file * not found}

test ratio-design-3 {a missing rep fails} -body {
    design_case no_rep
} -returnCodes error -match glob -result {*does not set ladder(rep)}

test ratio-design-4 {a rep of -1 fails} -body {
    design_case rep_negative
} -returnCodes error -match glob -result {*must not be negative*rep -1}

test ratio-design-5 {a rep of 0 passes} -body {
    dict get [design_case rep_zero] rep
} -result 0

test ratio-design-6 {a fractional b fails} -body {
    design_case fraction
} -returnCodes error -match glob -result {*ladder(b) is not an integer: "12.5"}

test ratio-design-7 {an a of 0 fails} -body {
    design_case a_zero
} -returnCodes error -match glob -result {*a and b must be at least one unit*}

# options

test ratio-options-1 {a given option replaces its default} -body {
    ratio::options {-out b.txt} {deck a.sp out a.txt} usage
} -result {deck a.sp out b.txt}

test ratio-options-2 {an unknown option fails} -body {
    ratio::options {-corner tt} {deck a.sp out a.txt} usage
} -returnCodes error -result "unknown option \"-corner\"\nusage"

test ratio-options-3 {an option without a value fails} -body {
    ratio::options {-out} {deck a.sp out a.txt} usage
} -returnCodes error -match glob -result {option -out needs a file name*}

test ratio-options-4 {a bare word fails though it names a default} -body {
    ratio::options {out b.txt} {deck a.sp out a.txt} usage
} -returnCodes error -match glob -result {unknown option "out"*}

# command line

proc run {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root design ratio.tcl] {*}$args} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [list [lindex $code 2] $output]
        }
        return [list error $output]
    }
    return [list 0 $output]
}

set device_good [file join $cases ratio_device_good.txt]
set load_good [file join $cases ratio_load_good.txt]
set load_table [ratio::load_table $load_good]

test ratio-cli-1 {a missing parasitic file exits non-zero} -body {
    run -parasitic [file join $cases ratio_parasitic_absent.txt] -device $device_good \
        -design [file join $cases ratio_design_a4b12.tcl]
} -match glob -result {1 {ratio: parasitic file * not found}}

test ratio-cli-2 {an unknown option exits non-zero} -body {
    lindex [run -corner tt] 0
} -result 1

test ratio-cli-3 {a missing design file exits non-zero} -body {
    run -parasitic [file join $cases ratio_parasitic_good.txt] -device $device_good \
        -design [file join $cases ratio_design_absent.tcl]
} -match glob -result {1 {ratio: design file * not found}}

test ratio-cli-4 {the report has ten links} -body {
    lassign [run -parasitic [file join $cases ratio_parasitic_good.txt] -device $device_good \
                 -design [file join $cases ratio_design_a4b12.tcl]] status output
    list $status [regexp -all -line {^\s+([1-9]|10)(\s+[0-9]+\.[0-9]{6}){4}\s} $output]
} -result {0 10}

test ratio-cli-5 {the Tcl mode matches the library} -body {
    lassign [run -tcl -parasitic [file join $cases ratio_parasitic_good.txt] -device $device_good \
                 -load $load_good -design [file join $cases ratio_design_a4b12.tcl]] status output
    set expected [ratio::ladder 4 12 5 1 $good ff [dict get $devices ff] 4 4 "" {} [dict get $load_table ff]]
    set weights [dict get $output weights]
    list $status [lsort [dict keys $output]] [llength [dict get $output tt]] \
        [lsort [dict keys $weights]] [llength [dict get $weights ss]] \
        [relative_deviation [dict get $weights ff] $expected] \
        [relative_deviation [dict get $output ff] [ratio::ratios $expected]] \
        [expr {[dict get $output r_min] == [dict get $ideal r_min]}]
} -result {0 {ff r_max r_min ss tt weights} 10 {ff ss tt} 11 0.0 0.0 1}

test ratio-cli-6 {a missing device file exits non-zero} -body {
    run -parasitic [file join $cases ratio_parasitic_good.txt] \
        -device [file join $cases ratio_device_absent.txt] \
        -design [file join $cases ratio_design_a4b12.tcl]
} -match glob -result {1 {ratio: device file * not found}}

test ratio-cli-7 {the corners take their own device value} -body {
    lassign [run -tcl -parasitic [file join $cases ratio_parasitic_good.txt] -device $device_good \
                 -load $load_good -design [file join $cases ratio_design_a4b12.tcl]] status output
    set worst 0.0
    foreach corner {tt ss ff} {
        set expected [ratio::ladder 4 12 5 1 $good $corner [dict get $devices $corner] 4 4 "" {} \
                          [dict get $load_table $corner]]
        set worst [expr {max($worst, [relative_deviation [dict get $output weights $corner] $expected])}]
    }
    set worst
} -result 0.0

test ratio-cli-8 {the report names the device file and its three values} -body {
    lassign [run -parasitic [file join $cases ratio_parasitic_good.txt] -device $device_good \
                 -design [file join $cases ratio_design_a4b12.tcl]] status output
    list [regexp -line {reset drain\s+tt 0\.632 fF\s+ss 0\.704 fF\s+ff 0\.562 fF} $output] \
        [regexp -line {^device .*ratio_device_good\.txt$} $output]
} -result {1 1}

# b4 measurement range

test ratio-b4-1 {a common ratio r gives 1 + r + r^2 + r^3 - r^4} -body {
    set r 1.865
    set weights [lmap k {0 1 2 3 4 5} {expr {0.001 * $r ** $k}}]
    expr {abs([ratio::b4_range $weights] - (1 + $r + $r ** 2 + $r ** 3 - $r ** 4)) < 1e-12}
} -result 1

test ratio-b4-2 {a binary ladder has no range} -body {
    ratio::b4_range {1 2 4 8 16 32}
} -result -1.0

test ratio-b4-3 {it is in the units of w0} -body {
    expr {[ratio::b4_range {2 2 2 2 4}] == [ratio::b4_range {1 1 1 1 2}]}
} -result 1

test ratio-b4-4 {four weights fail} -body {
    ratio::b4_range {1 2 3 4}
} -returnCodes error -match glob -result {need w0 to w4*}

test ratio-b4-5 {a zero w0 fails} -body {
    ratio::b4_range {0 2 3 4 5}
} -returnCodes error -match glob -result {w0 is not positive*}

test ratio-b4-6 {a garbled weight fails} -body {
    ratio::b4_range {1 2 x 4 5}
} -returnCodes error -match glob -result {*not a number*}

# retuned links in the design file

test ratio-tuned-1 {a design with two tuned rows} -body {
    dict get [design_case tuned] tuned
} -result {0 {9 {3.0 3.0} {2.5 2.5}} 2 {11 {4.0 4.0}}}

test ratio-tuned-2 {a design without tuned rows has none} -body {
    dict get [design_case a4b12] tuned
} -result {}

test ratio-tuned-3 {a fine unit under 2 um fails} -body {
    design_case fine_small
} -returnCodes error -match glob -result {*fine unit of 1.99 x 3.0 um, outside 2 um to the unit}

test ratio-tuned-4 {a fine unit over the unit fails} -body {
    design_case fine_large
} -returnCodes error -match glob -result {*fine unit of 3.0 x 4.01 um, outside 2 um to the unit}

test ratio-tuned-5 {a fine unit off the 10 nm grid fails} -body {
    design_case fine_grid
} -returnCodes error -match glob -result {*off the 10 nm grid}

test ratio-tuned-6 {more units than b fails} -body {
    design_case fine_many
} -returnCodes error -match glob -result {*11 whole and 2 fine units, which must fit 12}

test ratio-tuned-7 {a garbled fine size fails} -body {
    design_case fine_garbled
} -returnCodes error -match glob -result {*not a number*}

test ratio-tuned-8 {row 10 is no link} -body {
    design_case link_ten
} -returnCodes error -match glob -result {*tuned link 10 is not a link from 0 to 9}

test ratio-tuned-9 {a tuned row of b - 1 units and one unit's worth of fine is the plain row} -body {
    set plain [ratio::weights 4 12 5 1 $good 34.4]
    set tuned [ratio::weights 4 12 5 1 $good 34.4 0 [dict create 3 {11 34.4 1}]]
    expr {[relative_deviation $tuned $plain] < 1e-12}
} -result 1

test ratio-tuned-10 {less series capacitance in row 3 raises ratio 4, and ratio 3 hardly moves} -body {
    set plain [ratio::ratios [ratio::weights 4 12 5 1 $good 34.4]]
    set tuned [ratio::ratios [ratio::weights 4 12 5 1 $good 34.4 0 [dict create 3 {11 17.2 1}]]]
    set four [expr {[lindex $tuned 3] / [lindex $plain 3] - 1.0}]
    set three [expr {abs([lindex $tuned 2] / [lindex $plain 2] - 1.0)}]
    list [expr {$four > 0.01}] [expr {$three < 0.001}]
} -result {1 1}

test ratio-tuned-11 {tuned units that overflow b fail} -body {
    ratio::weights 4 12 5 1 $good 34.4 0 [dict create 3 {11 17.2 2}]
} -returnCodes error -match glob -result {*which must fit 12*}

test ratio-tuned-12 {the design's fine units in fF follow the kit at each corner} -body {
    set design [design_case tuned]
    lmap corner {tt ss ff} {
        lassign [dict get [ratio::tuned_ff $design $corner] 0] whole fine count
        set rest [expr {$fine - [ratio::unit_ff $corner 3.0 3.0] - [ratio::unit_ff $corner 2.5 2.5]}]
        list $whole [expr {abs($rest) < 1e-9}] $count
    }
} -result {{9 1 2} {9 1 2} {9 1 2}}

# comparator load on top

test ratio-load-1 {the table is read per corner} -body {
    set table [ratio::load_table [file join $cases ratio_load_good.txt]]
    list [dict get $table tt] [llength [dict get $table ss]] [llength [dict get $table ff]]
} -result {{{0.001 40.0} {0.2 42.0} {0.4 36.0}} 2 2}

test ratio-load-2 {a corner without rows fails} -body {
    ratio::load_table [file join $cases ratio_load_no_ff.txt]
} -returnCodes error -match glob -result {*has no rows for ff}

test ratio-load-3 {a garbled value fails} -body {
    ratio::load_table [file join $cases ratio_load_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test ratio-load-4 {steps that do not rise fail} -body {
    ratio::load_table [file join $cases ratio_load_falling.txt]
} -returnCodes error -match glob -result {*step 0.0005 does not rise}

test ratio-load-5 {an unknown corner fails} -body {
    ratio::load_table [file join $cases ratio_load_corner.txt]
} -returnCodes error -match glob -result {*unknown corner "sf"}

test ratio-load-6 {one row a corner fails} -body {
    ratio::load_table [file join $cases ratio_load_one.txt]
} -returnCodes error -match glob -result {*at least two rows}

test ratio-load-7 {a missing file fails} -body {
    ratio::load_table [file join $cases ratio_load_absent.txt]
} -returnCodes error -match glob -result {load file * not found}

test ratio-load-8 {linear between rows, held beyond the ends, in both orders of the values} -body {
    set rising {{0.1 40.0} {0.3 44.0}}
    set falling {{0.1 44.0} {0.3 40.0}}
    list [ratio::load_at $rising 0.0] [ratio::load_at $rising 0.2] [ratio::load_at $rising 0.5] \
        [ratio::load_at $falling 0.2] [ratio::load_at $falling -0.2]
} -result {40.0 42.0 44.0 42.0 42.0}

test ratio-load-9 {a constant load scales every weight alike and leaves the ratios} -body {
    set plain [ratio::weights 4 12 5 1 $good 34.4]
    set loaded [ratio::weights 4 12 5 1 $good 34.4 0 {} 40.0]
    set scale [expr {[lindex $loaded 0] / [lindex $plain 0]}]
    list [expr {$scale < 0.99}] \
        [expr {[relative_deviation [ratio::ratios $loaded] [ratio::ratios $plain]] < 1e-9}]
} -result {1 1}

test ratio-load-10 {a flat table equals the constant load} -body {
    set constant [ratio::weights 4 12 5 1 $good 34.4 0 {} 40.0]
    set table [ratio::weights 4 12 5 1 $good 34.4 0 {} {{0.001 40.0} {0.5 40.0}}]
    expr {[relative_deviation $table $constant] < 1e-9}
} -result 1

test ratio-load-11 {a load that falls for large steps raises the ratio of the largest bit} -body {
    set constant [ratio::ratios [ratio::weights 4 12 5 1 $good 34.4 0 {} 40.0]]
    set falling [ratio::ratios [ratio::weights 4 12 5 1 $good 34.4 0 {} {{0.001 40.0} {0.5 20.0}}]]
    set rising [ratio::ratios [ratio::weights 4 12 5 1 $good 34.4 0 {} {{0.001 40.0} {0.5 60.0}}]]
    list [expr {[lindex $falling end] > [lindex $constant end]}] \
        [expr {[lindex $rising end] < [lindex $constant end]}]
} -result {1 1}

test ratio-load-12 {a negative load fails} -body {
    ratio::weights 4 12 5 1 $good 34.4 0 {} -1.0
} -returnCodes error -match glob -result {top load must not be negative*}

tcltest::cleanupTests
