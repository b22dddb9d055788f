# compares the weights bench with the hand calculation of design/ratio.tcl:
# every ratio within 0.5 % and every weight within 1 % at each corner

source [file join [file dirname [file dirname [file normalize [info script]]]] design ratio.tcl]

namespace eval agree {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss ff}
    variable ratio_tolerance 0.005
    variable weight_tolerance 0.01
    variable count 11
}

proc agree::read_log {path} {
    variable count
    if {![file isfile $path]} {
        error "bench log $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set weights {}
    foreach line [split $text \n] {
        if {![regexp {^w(\d+)\s*=\s*(.*)$} [string trim $line] -> index value]} {
            continue
        }
        set value [string trim $value]
        if {![string is double -strict $value]} {
            error "$path: w$index is not a number: \"$value\""
        }
        if {[dict exists $weights $index]} {
            error "$path: w$index is printed twice"
        }
        dict set weights $index $value
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        if {![dict exists $weights $k]} {
            error "$path: no w$k"
        }
        lappend result [dict get $weights $k]
    }
    if {[dict size $weights] != $count} {
        error "$path: weights beyond w[expr {$count - 1}]"
    }
    return $result
}

# relative errors of bench against model, and the index of the worst
proc agree::errors {bench model} {
    if {[llength $bench] != [llength $model] || [llength $bench] == 0} {
        error "bench has [llength $bench] values, model [llength $model]"
    }
    set errors {}
    set worst 0
    set index 0
    foreach value $bench reference $model {
        if {$reference == 0} {
            error "model value $index is zero"
        }
        set error [expr {double($value) / $reference - 1.0}]
        lappend errors $error
        if {abs($error) > abs([lindex $errors $worst])} {
            set worst $index
        }
        incr index
    }
    return [list $errors $worst]
}

# bench and model are dicts corner -> weights; returns the report lines and
# the number of values out of tolerance
proc agree::compare {bench model} {
    variable corners
    variable ratio_tolerance
    variable weight_tolerance
    set lines {}
    set misses 0
    foreach corner $corners {
        foreach source {bench model} {
            if {![dict exists [set $source] $corner]} {
                error "$source has no corner $corner"
            }
        }
        set bench_weights [dict get $bench $corner]
        set model_weights [dict get $model $corner]
        lassign [errors $bench_weights $model_weights] weight_errors worst_weight
        set bench_ratios [ratio::ratios $bench_weights]
        set model_ratios [ratio::ratios $model_weights]
        lassign [errors $bench_ratios $model_ratios] ratio_errors worst_ratio

        set k 0
        foreach error $ratio_errors bench_ratio $bench_ratios model_ratio $model_ratios {
            incr k
            set verdict ok
            if {abs($error) > $ratio_tolerance} {
                set verdict MISS
                incr misses
            }
            lappend lines [format "%-3s ratio %2d  bench %.6f  model %.6f  %+7.3f %%  %s" \
                               $corner $k $bench_ratio $model_ratio [expr {100.0 * $error}] $verdict]
        }
        set k 0
        foreach error $weight_errors {
            if {abs($error) > $weight_tolerance} {
                lappend lines [format "%-3s w%d  bench %.6g  model %.6g  %+7.3f %%  MISS" $corner $k \
                                   [lindex $bench_weights $k] [lindex $model_weights $k] [expr {100.0 * $error}]]
                incr misses
            }
            incr k
        }
        lappend lines [format "%-3s worst ratio %d at %+.3f %%, worst weight w%d at %+.3f %%" $corner \
                           [expr {$worst_ratio + 1}] [expr {100.0 * [lindex $ratio_errors $worst_ratio]}] \
                           $worst_weight [expr {100.0 * [lindex $weight_errors $worst_weight]}]]
    }
    return [list $lines $misses]
}

proc agree::model {} {
    set result [ratio::main -tcl]
    if {![dict exists $result weights]} {
        error "design/ratio.tcl gave no weights"
    }
    return [dict get $result weights]
}

proc agree::main {argv} {
    variable root
    variable corners
    set folder [file join $root build signoff cxdac.sim.weights spec weights]
    if {[llength $argv] == 2 && [lindex $argv 0] eq "-sim"} {
        set folder [lindex $argv 1]
    } elseif {[llength $argv] != 0} {
        error "usage: tclsh check/agree.tcl ?-sim FOLDER?"
    }
    set bench {}
    foreach corner $corners {
        dict set bench $corner [read_log [file join $folder $corner run.log]]
    }
    lassign [compare $bench [model]] lines misses
    puts [join $lines \n]
    if {$misses > 0} {
        error "$misses values out of tolerance"
    }
    puts "weights bench agrees with design/ratio.tcl at [join $corners {, }]"
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch {agree::main $::argv} message]} {
        puts stderr "agree: $message"
        exit 1
    }
}
