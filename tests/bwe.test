package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root calib bwe.tcl]
source [file join $root calib xcheck.tcl]
source [file join $root tests bwe_ladder.tcl]

trace add execution tcltest::cleanupTests enter \
    [list apply {args {set ::failed $::tcltest::numTests(Failed)}}]
trace add execution tcltest::cleanupTests leave \
    [list apply {args {if {$::failed > 0} {exit 1}}}]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bwe-test-[pid]]
file mkdir $scratch

proc case {name} {
    file join $::cases $name
}

proc scratch {name} {
    file join $::scratch $name
}

# DR2's limit on r for engine cases, in percent
set engine_limit 0.2

set r_min 1.8340081
set r_nom 1.871549
set r_max 1.9090909
set upper {1.8402 1.8876 1.8611 1.9035 1.8523 1.8750}
set drawn_tt {1.8509 1.8531 1.8509 1.8515 1.8727 1.8787 1.8803 1.8802 1.8774 1.8740}

# the good file with some lines replaced, keyed by bit and direction
proc variant {name lines} {
    set channel [open [case bwe_decisions_good.txt] r]
    set text [read $channel]
    close $channel
    set out [open [scratch $name] w]
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp {^(\d+) (down|up) } $line -> bit direction] && [dict exists $lines "$bit $direction"]} {
            set line "$bit $direction [dict get $lines "$bit $direction"]"
        }
        puts $out $line
    }
    close $out
    return [scratch $name]
}

proc ladder {name weights {offset 0} {strobe 0} {frozen 0} {count 1} {seed 1}} {
    bwe_ladder::write [scratch $name] $weights $offset $strobe $frozen $count $seed
}

proc solve_file {path} {
    bwe::solve [bwe::read_decisions $path]
}

# r against the mean ratio of b0 to b4, and the worst weight in LSB
proc compare {name result weights} {
    set error [xcheck::ratio_error [dict get $result r] $weights]
    lassign [xcheck::weight_error [dict get $result lsb] [xcheck::analog_lsb $weights]] worst bit
    set truth [expr {[dict get $result r] / (1.0 + $error / 100.0)}]
    puts [format "%s: r %.6f, truth %.6f (%+.3f %%); worst weight %.4f LSB at bit %d" \
              $name [dict get $result r] $truth $error $worst $bit]
    list $error $worst $bit
}

proc ratio_within {name result weights} {
    lassign [compare $name $result $weights] error
    if {abs($error) <= $::engine_limit} {
        return ok
    }
    format "r is %+.3f %% off the truth, limit %g %%" $error $::engine_limit
}

proc weights_within {name result weights} {
    lassign [compare $name $result $weights] - worst bit
    if {![xcheck::weight_miss $worst]} {
        return ok
    }
    format "bit %d is %.4f LSB off" $bit $worst
}

proc binary_ish {r} {
    bwe_ladder::weights [concat [lrepeat 4 $r] $::upper]
}

# a ladder whose b4 range w0 + w1 + w2 + w3 - w4 is exactly 0.40 w0
proc narrow {} {
    set lower [bwe_ladder::weights [lrepeat 3 1.9]]
    set weights [concat $lower [expr {[tcl::mathop::+ {*}$lower] - 0.40}]]
    foreach ratio $::upper {
        lappend weights [expr {[lindex $weights end] * $ratio}]
    }
    return $weights
}

# decision file

test bwe-1.1 {the noiseless generator at r_nom writes the good case} -body {
    set path [ladder nominal.txt [binary_ish $r_nom]]
    string equal [tcltest::viewFile $path] [tcltest::viewFile [case bwe_decisions_good.txt]]
} -result 1

test bwe-1.2 {fourteen lines with their line numbers} -body {
    set decisions [bwe::read_decisions [case bwe_decisions_good.txt]]
    list [dict keys $decisions] [dict get $decisions 4 up] [dict get $decisions 10 down line]
} -result {{4 5 6 7 8 9 10} {line 3 values {1.0 1.0 1.0 0.0}} 14}

test bwe-1.3 {comments, blank lines and averages are read} -body {
    set decisions [bwe::read_decisions [case bwe_decisions_averages.txt]]
    list [dict get $decisions 4 up] [dict get $decisions 10 up line]
} -result {{line 4 values {1.0 1.0 0.5 0.5}} 18}

test bwe-1.4 {a missing file fails} -body {
    bwe::read_decisions [case bwe_decisions_none.txt]
} -returnCodes error -match glob -result {decision file *bwe_decisions_none.txt not found}

test bwe-1.5 {a short file fails at its end, naming the bit} -body {
    bwe::read_decisions [case bwe_decisions_short.txt]
} -returnCodes error -match glob -result {*bwe_decisions_short.txt ends at line 14 without bit 10 up}

test bwe-1.6 {a file without decisions fails} -body {
    bwe::read_decisions [case bwe_decisions_empty.txt]
} -returnCodes error -match glob -result {*bwe_decisions_empty.txt ends at line 1 without bit 4 down}

test bwe-1.7 {a wrong count of values fails} -body {
    bwe::read_decisions [case bwe_decisions_count.txt]
} -returnCodes error -match glob -result {*bwe_decisions_count.txt line 6, bit 6 down: 5 values, expected 6}

test bwe-1.8 {a value that is not a number fails} -body {
    bwe::read_decisions [case bwe_decisions_garbled.txt]
} -returnCodes error -match glob -result {*bwe_decisions_garbled.txt line 11, bit 8 up: a(8,1) is not a number: "l"}

test bwe-1.9 {a value just over 1 fails} -body {
    bwe::read_decisions [case bwe_decisions_over.txt]
} -returnCodes error -match glob -result {*bwe_decisions_over.txt line 12, bit 9 down: a(9,3) = 1.01 is outside \[0, 1\]}

test bwe-1.10 {a value just under 0 fails} -body {
    bwe::read_decisions [case bwe_decisions_under.txt]
} -returnCodes error -match glob -result {*bwe_decisions_under.txt line 12, bit 9 down: a(9,0) = -0.01 is outside \[0, 1\]}

test bwe-1.11 {a repeated line fails} -body {
    bwe::read_decisions [case bwe_decisions_twice.txt]
} -returnCodes error -match glob -result {*bwe_decisions_twice.txt line 6, bit 5 down: repeats line 4}

test bwe-1.12 {a line for a bit that is not measured fails} -body {
    bwe::read_decisions [case bwe_decisions_extra.txt]
} -returnCodes error -match glob -result {*bwe_decisions_extra.txt line 16: bit "11" is not one of 4, 5, 6, 7, 8, 9, 10}

test bwe-1.13 {an unknown direction fails} -body {
    bwe::read_decisions [case bwe_decisions_direction.txt]
} -returnCodes error -match glob -result {*bwe_decisions_direction.txt line 9, bit 7: direction "upward" is neither down nor up}

# ratio of the lsbs

test bwe-2.1 {r^4 = 1/2 + r + r^2 + r^3} -body {
    set r [bwe::root {1 1 1 0}]
    list [format %.9f $r] [expr {abs($r ** 4 - 0.5 - $r - $r ** 2 - $r ** 3) < 1e-7}]
} -result {1.885935902 1}

test bwe-2.2 {a root exactly at 1.5 is outside the interval} -body {
    bwe::root {1 0 0.125 1}
} -returnCodes error -match glob -result {no root of r^4 = 1/2 + sum a(4,j) r^j in (1.5, 2\]: the difference is 0 at 1.5 *}

test bwe-2.3 {a root just above 1.5 is found} -body {
    set r [bwe::root {1 0 0.13 1}]
    list [expr {$r > 1.5 && $r < 1.51}] [expr {abs($r ** 4 - 0.5 - 0.13 * $r - $r ** 3 - 1.0) < 1e-7}]
} -result {1 1}

test bwe-2.4 {a root exactly at 2 is inside the interval} -body {
    bwe::root {1 1 1 1.5}
} -result 2.0

test bwe-2.5 {a root just above 2 fails} -body {
    bwe::root {1 1 1 1.5000001}
} -returnCodes error -match glob -result {no root of r^4 = 1/2 + sum a(4,j) r^j in (1.5, 2\]: * at 2}

test bwe-2.6 {a root below 1.5 in a decision file fails, naming both lines of bit 4} -body {
    solve_file [variant noroot.txt {{4 down} {0 1 1 0} {4 up} {0 1 1 0}}]
} -returnCodes error -match glob -result {line 2, bit 4 down and line 3, bit 4 up: no root of *}

test bwe-2.7 {averages of 0.25 and 0 put the root at 1.5 and fail} -body {
    solve_file [variant edge.txt {{4 down} {1 0 0.25 1} {4 up} {1 0 0 1}}]
} -returnCodes error -match glob -result {line 2, bit 4 down and line 3, bit 4 up: no root of *the difference is 0 at 1.5 *}

test bwe-2.8 {averages of 0.26 and 0 put the root just above 1.5} -body {
    expr {[dict get [solve_file [variant inside.txt {{4 down} {1 0 0.26 1} {4 up} {1 0 0 1}}]] r] > 1.5}
} -result 1

test bwe-2.9 {a wrong count of coefficients fails} -body {
    bwe::root {1 1 1}
} -returnCodes error -result {3 coefficients, expected 4}

test bwe-2.10 {a coefficient that is not a number fails} -body {
    bwe::root {1 1 x 1}
} -returnCodes error -result {coefficient is not a number: "x"}

# weights

test bwe-3.1 {the good case by hand: w0/2 on every sum, then 255 over bits 2 to 10} -body {
    set result [solve_file [case bwe_decisions_good.txt]]
    set r [dict get $result r]
    set omega [dict get $result omega]
    lassign [lrange $omega 0 4] w0 w1 w2 w3 w4
    set w5 [expr {0.5 + $w4 + $w3 + $w2}]
    set w6 [expr {0.5 + [lindex $omega 5] + $w4 + $w3 + $w0}]
    list [format %.9f $r] [format %.6f [lindex $omega 5]] [format %.6f $w5] \
        [format %.6f [lindex $omega 6]] [format %.6f $w6] \
        [format %.6f [tcl::mathop::+ {*}[lrange [dict get $result lsb] 2 end]]] \
        [format %.6f [expr {[lindex [dict get $result lsb] 0] * [tcl::mathop::+ {*}[lrange $omega 2 end]]}]]
} -result {1.885935902 23.415065 23.415065 44.273376 44.273376 255.000000 255.000000}

test bwe-3.2 {both directions' sums of the good case agree} -body {
    set sums [dict get [solve_file [case bwe_decisions_good.txt]] sums]
    lmap bit {4 5 6 7 8 9 10} {expr {[dict get $sums $bit down] == [dict get $sums $bit up]}}
} -result {1 1 1 1 1 1 1}

test bwe-3.3 {a decision dict with a value out of range fails} -body {
    set decisions [bwe::read_decisions [case bwe_decisions_good.txt]]
    dict set decisions 6 up values {1 1 1 0 0 2}
    bwe::solve $decisions
} -returnCodes error -result {line 7, bit 6 up: 2.0 is outside [0, 1]}

test bwe-3.4 {a decision dict without bit 9 fails} -body {
    set decisions [bwe::read_decisions [case bwe_decisions_good.txt]]
    bwe::solve [dict remove $decisions 9]
} -returnCodes error -result {no decisions for bit 9 down}

# saturation, DR3

test bwe-4.1 {offset +4 w0 saturates bit 4 up} -body {
    solve_file [ladder plus4.txt [binary_ish $r_nom] 4.0]
} -returnCodes error -result {line 3, bit 4 up: every lower bit counts, the direction is saturated}

test bwe-4.2 {offset -4 w0 saturates bit 4 down} -body {
    solve_file [ladder minus4.txt [binary_ish $r_nom] -4.0]
} -returnCodes error -result {line 2, bit 4 down: every lower bit counts, the direction is saturated}

test bwe-4.3 {a direction with no lower bit counted stops} -body {
    solve_file [variant zeros.txt {{7 up} {0 0 0 0 0 0 0}}]
} -returnCodes error -result {line 9, bit 7 up: no lower bit counts, the direction is saturated}

test bwe-4.4 {the narrow ladder has a b4 range of 0.40 w0} -body {
    format %.6f [ratio::b4_range [narrow]]
} -result 0.400000

test bwe-4.5 {offset +0.39 w0 is inside a b4 range of 0.40 w0} -body {
    dict exists [solve_file [ladder narrow_plus_inside.txt [narrow] 0.39]] lsb
} -result 1

test bwe-4.6 {offset -0.39 w0 is inside a b4 range of 0.40 w0} -body {
    dict exists [solve_file [ladder narrow_minus_inside.txt [narrow] -0.39]] lsb
} -result 1

test bwe-4.7 {offset +0.41 w0 is past a b4 range of 0.40 w0} -body {
    solve_file [ladder narrow_plus_past.txt [narrow] 0.41]
} -returnCodes error -result {line 3, bit 4 up: every lower bit counts, the direction is saturated}

test bwe-4.8 {offset -0.41 w0 is past a b4 range of 0.40 w0} -body {
    solve_file [ladder narrow_minus_past.txt [narrow] -0.41]
} -returnCodes error -result {line 2, bit 4 down: every lower bit counts, the direction is saturated}

# directions, 2 w0 apart on bit 7 through a(7,6)

proc apart {name direction difference} {
    set omega6 [lindex [dict get [solve_file [case bwe_decisions_good.txt]] omega] 6]
    set values [list [format %.17g [expr {1.0 - $difference / $omega6}]] 1 1 0 0 0 1]
    solve_file [variant $name [list "7 $direction" $values]]
}

test bwe-5.1 {down larger by just under 2 w0 passes} -body {
    set sums [dict get [apart down_inside.txt up 1.999999] sums]
    format %.6f [expr {[dict get $sums 7 down] - [dict get $sums 7 up]}]
} -result 1.999999

test bwe-5.2 {down larger by just over 2 w0 stops} -body {
    apart down_past.txt up 2.000001
} -returnCodes error -match glob -result {line 8, bit 7 down and line 9, bit 7 up: the directions differ by 2.000001 w0 (down *, up *), more than 2 w0}

test bwe-5.3 {up larger by just under 2 w0 passes} -body {
    set sums [dict get [apart up_inside.txt down 1.999999] sums]
    format %.6f [expr {[dict get $sums 7 down] - [dict get $sums 7 up]}]
} -result -1.999999

test bwe-5.4 {up larger by just over 2 w0 stops} -body {
    apart up_past.txt down 2.000001
} -returnCodes error -match glob -result {line 8, bit 7 down and line 9, bit 7 up: the directions differ by -2.000001 w0 *}

# ladders, DR2

foreach {number name r} [list 1 r_min $r_min 2 r_nom $r_nom 3 r_max $r_max] {
    test bwe-6.$number.1 "r within $engine_limit % at $name" -body {
        set weights [binary_ish $r]
        ratio_within $name [solve_file [ladder $name.txt $weights]] $weights
    } -result ok

    test bwe-6.$number.2 "weights within 0.2 LSB at $name" -body {
        set weights [binary_ish $r]
        weights_within $name [solve_file [ladder $name.txt $weights]] $weights
    } -result ok
}

test bwe-6.4.1 {r within the limit with K = 9 noisy strobes at the drawn tt ratios} -body {
    set weights [bwe_ladder::weights $drawn_tt]
    ratio_within "drawn tt, K 9" [solve_file [ladder drawn_tt.txt $weights 0.0 0.227 0.115 9 1]] $weights
} -result ok

test bwe-6.4.2 {weights within 0.2 LSB with K = 9 noisy strobes at the drawn tt ratios} -body {
    set weights [bwe_ladder::weights $drawn_tt]
    weights_within "drawn tt, K 9" [solve_file [ladder drawn_tt.txt $weights 0.0 0.227 0.115 9 1]] $weights
} -result ok

test bwe-6.5 {the noisy case is the same file for the same seed} -body {
    set weights [bwe_ladder::weights $drawn_tt]
    set one [tcltest::viewFile [ladder seed_one.txt $weights 0.0 0.227 0.115 9 1]]
    set two [tcltest::viewFile [ladder seed_two.txt $weights 0.0 0.227 0.115 9 1]]
    string equal $one $two
} -result 1

# generator: each sum stops within w0 below its target, down at w_i minus
# the offset and up at w_i plus it

proc stops {weights offset} {
    set decisions [bwe::read_decisions [ladder stops.txt $weights $offset]]
    set misses {}
    foreach bit {4 5 6 7 8 9 10} {
        foreach direction {down up} sign {-1 1} {
            set sum 0.0
            foreach value [lreverse [dict get $decisions $bit $direction values]] weight [lrange $weights 0 $bit-1] {
                set sum [expr {$sum + $value * $weight}]
            }
            set short [expr {[lindex $weights $bit] + $sign * $offset - $sum}]
            if {$short < 0.0 || $short >= 1.0} {
                lappend misses "$bit $direction $short"
            }
        }
    }
    return $misses
}

test bwe-7.1 {the generator's sums with a positive offset} -body {
    stops [binary_ish $r_nom] 0.3
} -result {}

test bwe-7.2 {the generator's sums with a negative offset} -body {
    stops [binary_ish $r_nom] -0.3
} -result {}

test bwe-7.3 {the generator wants eleven weights} -body {
    ladder short.txt [lrange [binary_ish $r_nom] 0 9]
} -returnCodes error -result {need 11 weights, got 10}

# weight file

test bwe-8.1 {a written file reads back} -body {
    set result [solve_file [case bwe_decisions_good.txt]]
    bwe::write [scratch result.txt] $result
    set back [bwe::read_result [scratch result.txt]]
    list [expr {abs([dict get $back r] - [dict get $result r]) < 1e-9}] \
        [tcl::mathop::+ {*}[lmap one [dict get $back lsb] two [dict get $result lsb] {expr {abs($one - $two) < 1e-9}}]]
} -result {1 11}

test bwe-8.2 {the good weight file} -body {
    set back [bwe::read_result [case bwe_result_good.txt]]
    list [dict get $back r] [lindex [dict get $back lsb] 10]
} -result {1.885935902 119.207279059}

test bwe-8.3 {a missing weight file fails} -body {
    bwe::read_result [case bwe_result_none.txt]
} -returnCodes error -match glob -result {weight file *bwe_result_none.txt not found}

test bwe-8.4 {a garbled r fails} -body {
    bwe::read_result [case bwe_result_garbled.txt]
} -returnCodes error -match glob -result {*bwe_result_garbled.txt line 3: r is not a number: "1.88593590x"}

test bwe-8.5 {a short weight file fails} -body {
    bwe::read_result [case bwe_result_short.txt]
} -returnCodes error -match glob -result {*bwe_result_short.txt ends at line 12 without bit 9}

test bwe-8.6 {a weight file without r fails} -body {
    bwe::read_result [case bwe_result_no_r.txt]
} -returnCodes error -match glob -result {*bwe_result_no_r.txt line 3: expected "r VALUE", got "0 1.000000000 0.219479752"}

test bwe-8.7 {rows out of order fail} -body {
    bwe::read_result [case bwe_result_order.txt]
} -returnCodes error -match glob -result {*bwe_result_order.txt line 6: expected "2 RELATIVE LSB", got "3 *"}

test bwe-8.8 {a row past bit 10 fails} -body {
    bwe::read_result [case bwe_result_extra.txt]
} -returnCodes error -match glob -result {*bwe_result_extra.txt line 15: a line after bit 10}

test bwe-8.9 {a weight off the scale fails} -body {
    bwe::read_result [case bwe_result_scale.txt]
} -returnCodes error -match glob -result {*bwe_result_scale.txt, bit 7: 17.97199075 LSB is not *}

test bwe-8.10 {a row without its LSB weight fails} -body {
    bwe::read_result [case bwe_result_count.txt]
} -returnCodes error -match glob -result {*bwe_result_count.txt line 7: expected "3 RELATIVE LSB", got "3 6.707810487"}

# command line

test bwe-9.1 {the command line prints r and writes the weight file} -body {
    set output [exec tclsh [file join $root calib bwe.tcl] [case bwe_decisions_good.txt] [scratch command.txt]]
    list [lindex [split $output \n] 0] [llength [split $output \n]] [dict get [bwe::read_result [scratch command.txt]] r]
} -result {{r 1.885935902} 13 1.885935902}

test bwe-9.2 {the command line stops on a saturated file} -body {
    list [catch {exec tclsh [file join $root calib bwe.tcl] [scratch plus4.txt] [scratch stopped.txt]} message] \
        $message [file exists [scratch stopped.txt]]
} -match glob -result {1 {bwe: line 3, bit 4 up: every lower bit counts, the direction is saturated} 0}

test bwe-9.3 {the command line needs two arguments} -body {
    list [catch {exec tclsh [file join $root calib bwe.tcl] [case bwe_decisions_good.txt]} message] $message
} -result {1 {bwe: usage: tclsh calib/bwe.tcl DECISIONS OUT}}

test bwe-9.4 {sourcing runs nothing} -body {
    exec tclsh << "set argv {[case bwe_decisions_none.txt] x}; source [file join $root calib bwe.tcl]; puts sourced"
} -result sourced

file delete -force $scratch
tcltest::cleanupTests
