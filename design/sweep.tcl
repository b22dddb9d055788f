# runs a design deck at one corner with the kit's models, as sign-off loads
# them, and prints what ngspice prints
#
# usage: tclsh design/sweep.tcl DECK CORNER
#        tclsh design/sweep.tcl -headers FOLDER
# the deck's first line is its title; the corner's includes, .temp and
# .param vdd are put in front of the rest. -headers writes the headers of
# tt, ss and ff to FOLDER, for design/reset_study.tcl, and the same as
# library sections in FOLDER/corners.lib, for design/trim_sizing.sp.

namespace eval sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # name: fets, passives, temperature in C, vdd in V
    variable corners {
        tt      {tt nom 27 1.8}
        ss      {ss high 125 1.62}
        ff      {ff low -40 1.98}
        ss_cold {ss high -40 1.62}
        ff_hot  {ff low 125 1.98}
        ff_hot_low {ff low 125 1.62}
        ss_low  {ss low 125 1.62}
        ff_high {ff high -40 1.98}
    }
}

proc sweep::header {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner \"$corner\", expected one of [dict keys $corners]"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    lassign [dict get $corners $corner] fets passives temp vdd
    set rescap [dict get {nom typical high high low low} $passives]
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set lines {}
    foreach parameter {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $parameter=0"
    }
    foreach parameter {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $parameter=1"
    }
    foreach file [list continuous/parameters_fet_$fets.spice continuous/parameters_res_$passives.spice \
                      continuous/parameters_cap_$passives.spice continuous/models_global.spice \
                      continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice \
                      continuous/models_resistors.spice continuous/models_capacitors.spice \
                      corners/$fets.spice corners/$fets/specialized_cells.spice \
                      rescap/res_${rescap}__cap_$rescap.spice rescap/res_${rescap}__cap_${rescap}__lin.spice] {
        set path [file join $kit $file]
        if {![file isfile $path]} {
            error "kit file $path not found"
        }
        lappend lines ".include $path"
    }
    lappend lines ".option seed=1" ".temp $temp" ".param vdd=$vdd"
    return [join $lines \n]
}

proc sweep::run {deck corner} {
    variable root
    if {![file isfile $deck]} {
        error "deck $deck not found"
    }
    set channel [open $deck r]
    set lines [split [read $channel] \n]
    close $channel
    set folder [file join $root build sweep [file rootname [file tail $deck]] $corner]
    file mkdir $folder
    set path [file join $folder run.sp]
    set channel [open $path w]
    puts $channel [join [list "[lindex $lines 0] at $corner" [header $corner] {*}[lrange $lines 1 end]] \n]
    close $channel
    set ::env(OMP_NUM_THREADS) 1
    cd $root
    if {[catch {exec ngspice -b $path 2>@1} text]} {
        error "ngspice failed at $corner:\n$text"
    }
    return $text
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh design/sweep.tcl DECK CORNER | -headers FOLDER"
        exit 2
    }
    if {[lindex $::argv 0] eq "-headers"} {
        set folder [lindex $::argv 1]
        file mkdir $folder
        set library [open [file join $folder corners.lib] w]
        puts $library "* the corners of signoff/cxdac.limits.toml as library sections, written by design/sweep.tcl"
        foreach corner {tt ss ff} {
            set channel [open [file join $folder $corner.spice] w]
            puts $channel "* $corner header written by design/sweep.tcl"
            puts $channel [sweep::header $corner]
            close $channel
            puts $library "\n.lib $corner\n[sweep::header $corner]\n.endl $corner"
        }
        close $library
        exit 0
    }
    if {[catch {sweep::run {*}$::argv} output]} {
        puts stderr "sweep: $output"
        exit 1
    }
    puts $output
}
