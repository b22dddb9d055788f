package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set argv0 ""
source [file join $root check noise.tcl]

trace add execution tcltest::cleanupTests enter \
    [list apply {args {set ::failed $::tcltest::numTests(Failed)}}]
trace add execution tcltest::cleanupTests leave \
    [list apply {args {if {$::failed > 0} {exit 1}}}]

set cases [file join $root tests cases noise_run_tt]
set scratch [file join $root build tests noise]
file delete -force $scratch
file mkdir $scratch

# a copy of the tt run whose reset device lines are scaled so that the ratio becomes target
proc scaled {name target} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy $::cases $folder
    set ratio [dict get [noise::figures $::cases] ratio]
    set factor [expr {$target / $ratio}]
    set channel [open [file join $::cases top_noise.txt] r]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set out {}
    foreach line $lines {
        if {[regexp {^(\s*onoise_total\.m\.xdut\.[^.]+\.msky130_fd_pr__nfet_01v8_lvt\s*=\s*)(\S+)$} $line -> head value]} {
            set line "$head[format %.9e [expr {$value * $factor}]]"
        }
        lappend out $line
    }
    set channel [open [file join $folder top_noise.txt] w]
    puts $channel [join $out \n]
    close $channel
    return $folder
}

# a copy of the tt run with one file rewritten by a regsub, or removed
proc changed {name file pattern replacement} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy $::cases $folder
    set path [file join $folder $file]
    if {$pattern eq ""} {
        file delete $path
        return $folder
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -all -line $pattern $text $replacement]
    close $channel
    return $folder
}

proc quiet {folder} {
    set channel [open /dev/null w]
    set status [catch {noise::check $folder $channel} result]
    close $channel
    return -code [expr {$status ? "error" : "ok"}] $result
}

# the hand value: 5 units of 34.445 fF at tt and w10 = 0.355639 give 484.3 fF at top
test noise-1.1 {the tt run agrees with kt/c from the weights} -body {
    set figures [noise::figures $cases]
    list [format %.1f [expr {[dict get $figures ctop] * 1e15}]] [format %.2f [dict get $figures hand]] \
        [format %.2f [dict get $figures reset]] [quiet $cases]
} -result {484.3 92.51 92.08 1}

test noise-1.2 {twice and half the reset share fail} -body {
    list [quiet [scaled double 2.0]] [quiet [scaled half 0.5]]
} -result {0 0}

test noise-1.3 {just past 20 % above and below fails} -body {
    list [quiet [scaled high 1.201]] [quiet [scaled low 0.799]]
} -result {0 0}

test noise-1.4 {just inside 20 % above and below passes} -body {
    list [quiet [scaled inside_high 1.199]] [quiet [scaled inside_low 0.801]]
} -result {1 1}

test noise-1.5 {the hand value follows the temperature} -body {
    set figures [noise::figures [changed hot run.sp {^\.temp 27$} {.temp 125}]]
    format %.4f [expr {[dict get $figures hand] / 92.5055}]
} -result [format %.4f [expr {sqrt(398.15 / 300.15)}]]

test noise-2.1 {a garbled noise figure fails} -body {
    noise::figures [changed garbled top_noise.txt {^(onoise_total = )\S+$} {\1 1.2x-04}]
} -returnCodes error -match glob -result {*onoise_total is not a number: "1.2x-04"}

test noise-2.8 {a line of another form fails} -body {
    noise::figures [changed extra top_noise.txt {^(onoise_total = \S+)$} "\\1\nnoise summary follows"]
} -returnCodes error -match glob -result {*unparsed line "noise summary follows"}

test noise-2.2 {a missing noise summary fails} -body {
    noise::figures [changed missing top_noise.txt "" ""]
} -returnCodes error -match glob -result {*not found*}

test noise-2.3 {no reset devices in the summary fails} -body {
    noise::figures [changed nolvt top_noise.txt {^.*nfet_01v8_lvt.*$\n?} ""]
} -returnCodes error -match glob -result {no msky130_fd_pr__nfet_01v8_lvt in the noise summary*}

test noise-2.4 {a deck without a corner fails} -body {
    noise::figures [changed nocorner run.sp {^.*corners/tt\.spice$} ""]
} -returnCodes error -match glob -result {*no corner include}

test noise-2.5 {a deck without a temperature fails} -body {
    noise::figures [changed notemp run.sp {^\.temp.*$} ""]
} -returnCodes error -match glob -result {*no .temp line}

test noise-2.6 {no weight of bit 10 fails} -body {
    noise::figures [changed now10 analog.txt {^10 .*$} ""]
} -returnCodes error -match glob -result {*no weight of bit 10}

test noise-2.7 {no total fails} -body {
    noise::figures [changed nototal top_noise.txt {^onoise_total = .*$\n?} ""]
} -returnCodes error -match glob -result {*no onoise_total}

tcltest::cleanupTests
