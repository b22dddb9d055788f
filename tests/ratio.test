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
set zero {plate 0 bottom 0 top 0 node 0}
set good {plate 1.74 bottom 2.0 top 0.39 node 3.0}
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
    ratio::parasitic [file join $cases ratio_parasitic_good.txt]
} -result {plate 1.74 bottom 2.0 top 0.39 node 3.0}

test ratio-parasitic-2 {a missing file fails} -body {
    ratio::parasitic [file join $cases ratio_parasitic_absent.txt]
} -returnCodes error -match glob -result {*not found*}

test ratio-parasitic-3 {a missing key fails} -body {
    ratio::parasitic [file join $cases ratio_parasitic_missing_key.txt]
} -returnCodes error -match glob -result {*has no "node"*}

test ratio-parasitic-4 {a non-numeric value fails} -body {
    ratio::parasitic [file join $cases ratio_parasitic_nonnumeric.txt]
} -returnCodes error -match glob -result {*bottom is not a number*}

test ratio-parasitic-5 {an unknown key fails} -body {
    ratio::parasitic [file join $cases ratio_parasitic_unknown_key.txt]
} -returnCodes error -match glob -result {*unknown key "shield"*}

test ratio-parasitic-6 {a negative value fails} -body {
    ratio::parasitic [file join $cases ratio_parasitic_negative.txt]
} -returnCodes error -match glob -result {*top is negative*}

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

test ratio-ladder-7 {a larger node parasitic raises every interior ratio} -body {
    set low [ratio::ratios [ratio::weights 4 12 5 1 $good 34.4]]
    set high [ratio::ratios [ratio::weights 4 12 5 1 [dict replace $good node 6.0] 34.4]]
    all_below [lrange $low 1 8] [lrange $high 1 8]
} -result 1

test ratio-ladder-8 {a node parasitic on the ideal ladder raises every interior ratio} -body {
    dict with ideal {
        set low [ratio::ratios [ratio::weights 1 $x $cimp 0 $zero 34.4]]
        set high [ratio::ratios [ratio::weights 1 $x $cimp 0 [dict replace $zero node 1.0] 34.4]]
    }
    all_below [lrange $low 1 8] [lrange $high 1 8]
} -result 1

test ratio-ladder-9 {ss ratios lie below ff ratios with parasitics} -body {
    set ss [ratio::ratios [ratio::ladder 4 12 5 1 $good ss]]
    set ff [ratio::ratios [ratio::ladder 4 12 5 1 $good ff]]
    all_below $ss $ff
} -result 1

test ratio-ladder-10 {a bad parasitic dict fails} -body {
    ratio::weights 4 12 5 1 {plate 1 bottom 2 top 0.4} 34.4
} -returnCodes error -match glob -result {*has no "node"*}

test ratio-ladder-11 {a fractional pair count fails} -body {
    ratio::weights 4 12 5 0.5 $zero 34.4
} -returnCodes error -match glob -result {*pairs is not an integer*}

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

test ratio-cli-1 {a missing parasitic file exits non-zero} -body {
    run -parasitic [file join $cases ratio_parasitic_absent.txt] \
        -design [file join $cases ratio_design_a4b12.tcl]
} -match glob -result {1 {ratio: parasitic file * not found}}

test ratio-cli-2 {an unknown option exits non-zero} -body {
    lindex [run -corner tt] 0
} -result 1

test ratio-cli-3 {a missing design file exits non-zero} -body {
    run -parasitic [file join $cases ratio_parasitic_good.txt] \
        -design [file join $cases ratio_design_absent.tcl]
} -match glob -result {1 {ratio: design file * not found}}

test ratio-cli-4 {the report has ten links} -body {
    lassign [run -parasitic [file join $cases ratio_parasitic_good.txt] \
                 -design [file join $cases ratio_design_a4b12.tcl]] status output
    list $status [regexp -all -line {^\s+([1-9]|10)\s+[0-9.]+\s+[0-9.]+\s+[0-9.]+\s} $output]
} -result {0 10}

test ratio-cli-5 {the Tcl mode matches the library} -body {
    lassign [run -tcl -parasitic [file join $cases ratio_parasitic_good.txt] \
                 -design [file join $cases ratio_design_a4b12.tcl]] status output
    set expected [ratio::ratios [ratio::ladder 4 12 5 1 $good ff]]
    list $status [lsort [dict keys $output]] [llength [dict get $output tt]] \
        [relative_deviation [dict get $output ff] $expected] \
        [expr {[dict get $output r_min] == [dict get $ideal r_min]}]
} -result {0 {ff r_max r_min ss tt} 10 0.0 1}

tcltest::cleanupTests
