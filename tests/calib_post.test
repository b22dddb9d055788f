package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

trace add execution tcltest::cleanupTests enter \
    [list apply {args {set ::failed $::tcltest::numTests(Failed)}}]
trace add execution tcltest::cleanupTests leave \
    [list apply {args {if {$::failed > 0} {exit 1}}}]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] calib-post-test-[pid]]
file mkdir $scratch

# a copy of the tt run with one file replaced or removed
proc run_with {name {file ""} {text ""}} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy [file join $::cases calib_run_tt] $folder
    if {$file ne ""} {
        file delete [file join $folder $file]
        if {$text ne "-"} {
            set channel [open [file join $folder $file] w]
            puts -nonewline $channel $text
            close $channel
        }
    }
    return $folder
}

proc post {folder} {
    set status [catch {exec tclsh [file join $::root calib post.tcl] $folder 2>@1} output]
    list $status $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return missing
    }
    return $value
}

proc replaced {file from to} {
    set channel [open [file join $::cases calib_run_tt $file] r]
    set text [read $channel]
    close $channel
    if {$from ne "" && [string first $from $text] < 0} {
        error "$file of the tt run holds no \"$from\""
    }
    string map [list $from $to] $text
}

# the tt run: by hand, trim 0.657647/1.25084 = 0.52577 w0, reset 1.17473/1.25084
# = 0.93915 w0, noise hypot(3 * 0.127733, 1.23 * 0.198982) = 0.45469 w0, so
# 0.875607 - 0.52577 - 0.93915 - 0.45469 = -1.04400 w0
test post-1.1 {headroom of the tt run against the hand sum} -body {
    lassign [post [run_with good]] status output
    list $status [expr {abs([figure $output b4_headroom_w0] + 1.04400) < 1e-3}]
} -result {0 1}

test post-1.2 {engine and cross-check figures of the tt run} -body {
    lassign [post [run_with good]] status output
    list $status [format %.4f [figure $output r]] [format %.3f [figure $output weight_error_lsb]] \
        [format %.3f [figure $output ratio_error_pct]]
} -result {0 1.8468 0.091 -0.258}

test post-1.3 {the result file is written and reads back} -body {
    set folder [run_with good]
    post $folder
    source [file join $::root calib bwe.tcl]
    format %.4f [dict get [bwe::read_result [file join $folder weights.txt]] r]
} -result 1.8468

test post-1.4 {the trim code's distance to the nearer end} -body {
    lassign [post [run_with good]] status output
    figure $output trim_code_margin
} -result 21

test post-1.5 {a code near the top end counts from 127} -body {
    lassign [post [run_with high calib.txt [replaced calib.txt "trim_code 21" "trim_code 120"]]] status output
    figure $output trim_code_margin
} -result 7

# the loop on the same run: hypot(159.773, 248.894) = 295.763 uV of noise
test post-1.6 {loop figures of the tt run} -body {
    lassign [post [run_with good]] status output
    list $status [format %.3f [figure $output noise_uv]] [format %.3f [figure $output inl_max_lsb]] \
        [format %.3f [figure $output inl_min_lsb]] [figure $output missing_codes] [format %.2f [figure $output enob_bits]]
} -result {0 295.763 0.761 -0.769 0 7.83}

test post-1.7 {the lsb in mV is w0 over the scaled w0} -body {
    lassign [post [run_with good]] status output
    format %.4f [expr {[figure $output lsb_mv] * [figure $output analog_w0_lsb] / 1.25084}]
} -result 1.0000

test post-1.8 {a seed that is not a whole number stops the loop} -body {
    lassign [post [run_with badseed calib.txt [replaced calib.txt "seed 1" "seed 1.5"]]] status output
    list $status [figure $output inl_max_lsb] [string match "*seed is not a positive integer*" $output]
} -result {1 missing 1}

test post-1.9 {a run without a seed stops before the figures} -body {
    lassign [post [run_with noseed calib.txt [replaced calib.txt "seed 1\n" ""]]] status output
    list $status [string match "*no seed*" $output]
} -result {1 1}

# missing and garbled inputs

test post-2.1 {no calib.txt fails} -body {
    lindex [post [run_with no_figures calib.txt -]] 0
} -result 1

test post-2.2 {a garbled figure fails} -body {
    post [run_with garbled calib.txt [replaced calib.txt "w0_mv 1.25084" "w0_mv 1.25x21"]]
} -match glob -result {1 *w0_mv is not a number*}

test post-2.3 {a missing figure fails} -body {
    post [run_with short calib.txt [replaced calib.txt "strobe_noise_uv 248.894\n" ""]]
} -match glob -result {1 *no strobe_noise_uv*}

test post-2.4 {an unknown figure fails} -body {
    post [run_with unknown calib.txt "[replaced calib.txt {} {}]spare 1\n"]
} -match glob -result {1 *unknown key "spare"*}

test post-2.5 {a figure given twice fails} -body {
    post [run_with twice calib.txt "[replaced calib.txt {} {}]w0_mv 1.2\n"]
} -match glob -result {1 *"w0_mv" is given twice*}

test post-2.6 {ten analog weights fail} -body {
    post [run_with ten analog.txt [replaced analog.txt "\n10 " "\n#10 "]]
} -match glob -result {1 *10 weights, expected 11*}

test post-2.7 {analog weights out of order fail} -body {
    post [run_with order analog.txt [replaced analog.txt "\n3 " "\n4 "]]
} -match glob -result {1 *expected bit 3*}

test post-2.8 {no decision file fails after the budget} -body {
    lassign [post [run_with no_decisions decisions.txt -]] status output
    list $status [expr {[figure $output b4_headroom_w0] ne "missing"}] [figure $output r]
} -result {1 1 missing}

test post-2.9 {a saturated direction stops the engine after the budget} -body {
    lassign [post [run_with saturated decisions.txt [replaced decisions.txt "4 down 1 1 0 1" "4 down 1 1 1 1"]]] status output
    list $status [string match "*saturated*" $output] [expr {[figure $output b4_headroom_w0] ne "missing"}]
} -result {1 1 1}

test post-2.10 {a w0 of zero fails} -body {
    post [run_with zero calib.txt [replaced calib.txt "w0_mv 1.25084" "w0_mv 0"]]
} -match glob -result {1 *w0_mv is not positive*}

test post-2.11 {no folder and no SIGNOFF_DIR fails} -body {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    set status [catch {exec tclsh [file join $::root calib post.tcl] 2>@1} output]
    array set ::env $saved
    set status
} -result 1

file delete -force $scratch
tcltest::cleanupTests
