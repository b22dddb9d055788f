package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root design device.tcl]

# tcltest exits 0 even after a failure, so the count is kept and becomes
# the exit status
trace add execution tcltest::cleanupTests enter \
    [list apply {args {set ::failed $::tcltest::numTests(Failed)}}]
trace add execution tcltest::cleanupTests leave \
    [list apply {args {if {$::failed > 0} {exit 1}}}]

proc log {name} {
    ratio::read_text [file join $::cases device_log_$name.txt] "log"
}

# log parser

test device-parse-1 {a good log} -body {
    device::parse [log good] good
} -result 0.7043753

test device-parse-2 {no cdrain fails} -body {
    device::parse [log missing] missing
} -returnCodes error -result {missing: no cdrain}

test device-parse-3 {cdrain printed twice fails} -body {
    device::parse [log twice] twice
} -returnCodes error -result {twice: cdrain is printed twice}

test device-parse-4 {a garbled value fails} -body {
    device::parse [log garbled] garbled
} -returnCodes error -match glob -result {garbled: cdrain is not a number*}

test device-parse-5 {a reference of the wrong sign fails} -body {
    device::parse [log ref_sign] sign
} -returnCodes error -match glob -result {sign: the 10 fF reference reads -10 fF}

test device-parse-6 {a reference 0.11 % high fails} -body {
    device::parse [log ref_over] over
} -returnCodes error -match glob -result {over: the 10 fF reference reads 10.011 fF}

test device-parse-7 {a reference 0.09 % high passes} -body {
    device::parse [log ref_under] under
} -result 0.7043753

test device-parse-8 {a reference 0.11 % low fails} -body {
    device::parse [log ref_low] low
} -returnCodes error -match glob -result {low: the 10 fF reference reads 9.9889 fF}

test device-parse-9 {a negative cdrain fails} -body {
    device::parse [log negative] negative
} -returnCodes error -match glob -result {negative: cdrain is not positive*}

test device-parse-10 {an empty log fails} -body {
    device::parse "" empty
} -returnCodes error -result {empty: no cdrain}

# deck

test device-deck-1 {the corner sets the section, temperature and vdd} -body {
    set deck [split [device::deck "title\nbody" ss] \n]
    list [lindex $deck 0] [lindex [lindex $deck 1] end] [lindex $deck 2] [lindex $deck 3] [lindex $deck end]
} -result {{title at ss} ss {.temp 125} {.param vdd=1.62} body}

test device-deck-2 {ff is cold and high} -body {
    lrange [split [device::deck "title\nbody" ff] \n] 2 3
} -result {{.temp -40} {.param vdd=1.98}}

test device-deck-3 {an unknown corner fails} -body {
    device::deck "title\nbody" sf
} -returnCodes error -result {unknown corner "sf"}

test device-deck-4 {an unset PDK_ROOT fails} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    device::deck "title\nbody" tt
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -result {PDK_ROOT is not set}

# command line

test device-cli-1 {an unknown option exits non-zero} -body {
    catch {exec [info nameofexecutable] [file join $root design device.tcl] -corner tt 2>@1} output
    list [string match "device: unknown option*" $output]
} -result 1

test device-cli-2 {a missing deck exits non-zero and writes nothing} -setup {
    set out [file join $root build tests device_absent.txt]
    file delete $out
} -body {
    set status [catch {exec [info nameofexecutable] [file join $root design device.tcl] \
                           -deck [file join $cases device_absent.sp] -out $out 2>@1} output]
    list $status [file exists $out] [string match "device: deck * not found*" $output]
} -result {1 0 1}

# the committed file against a fresh run of ngspice

test device-run-1 {design/device.txt matches a run of design/device.sp to 0.1 %} -setup {
    set work [file join $root build tests device]
    file delete -force $work
    set out [file join $work device.txt]
} -body {
    file mkdir $work
    device::main [list -out $out -work $work]
    set fresh [ratio::device $out]
    set committed [ratio::device [file join $root design device.txt]]
    set worst 0.0
    foreach corner {tt ss ff} {
        set worst [expr {max($worst, abs([dict get $fresh $corner] / [dict get $committed $corner] - 1.0))}]
    }
    expr {$worst <= 0.001}
} -result 1

test device-run-2 {the drain is smallest cold and largest hot} -body {
    set committed [ratio::device [file join $root design device.txt]]
    dict with committed {expr {$ff < $tt && $tt < $ss}}
} -result 1

# a figure named by the deck

test device-figure-1 {the named figure is read and cdrain is ignored} -body {
    device::parse [log cload] cload cload
} -result 43.5753

test device-figure-2 {the default figure is still cdrain} -body {
    device::parse [log cload] cload
} -result 9.999

test device-figure-3 {a figure the log lacks fails} -body {
    device::parse [log good] good cload
} -returnCodes error -result {good: no cload}

test device-figure-4 {cref can't name the figure} -body {
    device::parse [log good] good cref
} -returnCodes error -match glob -result {*can't name the figure}

# the step table of design/load.tcl

source [file join $root design load.tcl]

proc load_log {name} {
    ratio::read_text [file join $::cases load_log_$name.txt] "log"
}

test load-parse-1 {a good log gives its rows in order} -body {
    load::parse [load_log good] good
} -result {{0.0005 43.5779} {0.1 44.3} {0.4 39.3}}

test load-parse-2 {a reference 0.11 % high fails} -body {
    load::parse [load_log ref_over] over
} -returnCodes error -match glob -result {over: the 10 fF reference reads 10.011 fF at step 0.1}

test load-parse-3 {a negative load fails} -body {
    load::parse [load_log negative] negative
} -returnCodes error -match glob -result {*load at step 0.1 is not positive*}

test load-parse-4 {a short line fails} -body {
    load::parse [load_log short_line] short
} -returnCodes error -match glob -result {short: expected "load step cload cref"*}

test load-parse-5 {a garbled value fails} -body {
    load::parse [load_log garbled] garbled
} -returnCodes error -match glob -result {*not a number*}

test load-parse-6 {a step that does not rise fails} -body {
    load::parse [load_log falling] falling
} -returnCodes error -match glob -result {falling: step 0.05 does not rise}

test load-parse-7 {two steps are too few} -body {
    load::parse [load_log two] two
} -returnCodes error -result {two: 2 load steps, at least 3 needed}

test load-parse-8 {an empty log fails} -body {
    load::parse "" empty
} -returnCodes error -result {empty: 0 load steps, at least 3 needed}

tcltest::cleanupTests
