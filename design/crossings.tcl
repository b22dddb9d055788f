# runs a bench of signoff/cxdac.toml or signoff/rom.toml once at each
# crossing of the specification's ranges, outside ci, on the extracted cells
# that the last `signoff sim` of that bench simulated
#
# usage: tclsh design/crossings.tcl BENCH ?CORNER ...?

source [file join [file dirname [file normalize [info script]]] sweep.tcl]

namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {ss_cold ff_hot_low ss_low ff_high}
}

proc crossings::run {bench corners} {
    variable root
    set cells [lindex [lsort [glob -nocomplain [file join $root build signoff *.sim.$bench spec $bench * cells.spice]]] 0]
    if {$cells eq ""} {
        error "no extracted cells for $bench; run `signoff sim signoff/CONFIG.toml $bench --corner tt --samples 0` first"
    }
    set path [file join $root bench $bench.sp]
    set channel [open $path r]
    # sign-off puts the project's root for $ROOT in its decks
    set lines [split [string map [list {$ROOT} $root] [read $channel]] \n]
    close $channel
    set folder [file join $root build crossings]
    file mkdir $folder
    set deck [file join $folder $bench.sp]
    set channel [open $deck w]
    puts $channel [join [list [lindex $lines 0] ".include $cells" {*}[lrange $lines 1 end]] \n]
    close $channel
    set result {}
    foreach corner $corners {
        set text [sweep::run $deck $corner]
        foreach line [split $text \n] {
            if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
                lappend result "$bench $corner $name $value"
            }
        }
    }
    return [join $result \n]
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[llength $::argv] < 1} {
        puts stderr "usage: tclsh design/crossings.tcl BENCH ?CORNER ...?"
        exit 2
    }
    set corners [lrange $::argv 1 end]
    if {$corners eq ""} {
        set corners $crossings::corners
    }
    if {[catch {crossings::run [lindex $::argv 0] $corners} output]} {
        puts stderr "crossings: $output"
        exit 1
    }
    puts $output
}
