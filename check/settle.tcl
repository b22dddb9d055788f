# compares the settle bench with a hand estimate of the slower b10 edge:
# R_on of that edge's device times the load of the b10 bottom plate, times
# ln(msb_step / band), within a factor of 1.5 either way

source [file join [file dirname [file dirname [file normalize [info script]]]] design ratio.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] design sweep.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] design parasitic.tcl]

namespace eval settle {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable factor 1.5
    variable bench_figures {full_scale msb_step rise_ns fall_ns msb_settle_ns bit_settle_ns}
    variable bits 11
    variable ron_figures {ron_pfet ron_nfet ron_ref cplate_rise cplate_fall cref}
    # the known elements of design/ron.sp, read within 0.1 %
    variable references {ron_ref 1000.0 cref 10.0}
    variable reference_tolerance 0.001
    # edge: its device's on-resistance, and the plate capacitance in its state
    variable edges {rise {ron_pfet cplate_rise pfet} fall {ron_nfet cplate_fall nfet}}
    # the b10 plate's net in each cell that can hold its wiring
    variable plate_nets {cxc_ladder p[10] cxdac p10}
    variable usage "usage: tclsh check/settle.tcl ?-corner tt|ss|ff? ?-log FILE? ?-cells FILE? ?-ron FILE?"
}

# "name = value" lines of an ngspice log: each name once, a number above 0
# unless the name is in signed;
# every "Doing analysis at TEMP" line must give the corner's temperature
proc settle::figures {path names temp {signed {}}} {
    set text [ratio::read_text $path "log"]
    set values {}
    set temps 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^Doing analysis at TEMP\s*=\s*(\S+)} $line -> value]} {
            set value [ratio::number $value "$path: TEMP"]
            if {abs($value - $temp) > 1e-6} {
                error "$path: ran at $value C, the corner is at $temp C"
            }
            incr temps
            continue
        }
        if {![regexp {^(\w+)\s*=(.*)$} $line -> name value] || $name ni $names} {
            continue
        }
        if {[dict exists $values $name]} {
            error "$path: $name is printed twice"
        }
        set value [ratio::number [string trim $value] "$path: $name"]
        if {$value <= 0 && $name ni $signed} {
            error "$path: $name is not positive: $value"
        }
        dict set values $name $value
    }
    if {$temps == 0} {
        error "$path: no analysis temperature, not an ngspice log"
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path: no $name"
        }
    }
    return $values
}

# "bK rise R ns fall F ns" lines of the bench log, one for each bit, as a
# dict of bit to {rise fall}; a bit whose step stays inside the band reads 0
proc settle::bit_lines {path} {
    variable bits
    set text [ratio::read_text $path "log"]
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^b(\d+) rise (\S+) ns fall (\S+) ns$} [string trim $line] -> bit rise fall]} {
            continue
        }
        if {$bit >= $bits} {
            error "$path: b$bit is past the top bit b[expr {$bits - 1}]"
        }
        if {[dict exists $result $bit]} {
            error "$path: b$bit is printed twice"
        }
        set times {}
        foreach edge {rise fall} value [list $rise $fall] {
            set value [ratio::number $value "$path: b$bit $edge"]
            if {$value < 0} {
                error "$path: b$bit $edge is negative: $value"
            }
            lappend times $value
        }
        dict set result $bit $times
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {![dict exists $result $bit]} {
            error "$path: no line for b$bit"
        }
    }
    return $result
}

# the bench's own picks: msb_settle_ns the slower b10 edge, and
# bit_settle_ns the slowest edge of every bit, whose b10 line is the msb's
proc settle::read_bench {path temp} {
    variable bench_figures
    variable bits
    set bench [figures $path $bench_figures $temp]
    set lines [bit_lines $path]
    dict with bench {
        set slower [expr {max($rise_ns, $fall_ns)}]
        if {abs($msb_settle_ns / $slower - 1.0) > 1e-5} {
            error "$path: msb_settle_ns $msb_settle_ns is not the slower edge, $slower ns"
        }
        if {$msb_step >= $full_scale} {
            error "$path: msb_step $msb_step V is not below full_scale $full_scale V"
        }
        set top [expr {$bits - 1}]
        lassign [dict get $lines $top] rise fall
        if {abs($rise / $rise_ns - 1.0) > 1e-5 || abs($fall / $fall_ns - 1.0) > 1e-5} {
            error "$path: b$top rise $rise ns and fall $fall ns are not rise_ns $rise_ns and fall_ns $fall_ns"
        }
        set slowest 0.0
        dict for {bit times} $lines {
            foreach edge {rise fall} time $times {
                if {$time > $slowest} {
                    set slowest $time
                    set slowest_edge "b$bit $edge"
                }
            }
        }
        if {abs($bit_settle_ns / $slowest - 1.0) > 1e-5} {
            error "$path: bit_settle_ns $bit_settle_ns is not the slowest edge, $slowest_edge at $slowest ns"
        }
    }
    return $bench
}

proc settle::read_ron {path temp} {
    variable ron_figures
    variable references
    variable reference_tolerance
    set ron [figures $path $ron_figures $temp]
    foreach {name value} $references {
        if {abs([dict get $ron $name] / $value - 1.0) > $reference_tolerance} {
            error [format "%s: the %g reference reads %g" $path $value [dict get $ron $name]]
        }
    }
    return $ron
}

# b10 shunt capacitance in fF from the ladder's unit count and the kit's MIM
proc settle::shunt {corner {design ""} {folder ""}} {
    variable root
    if {$design eq ""} {
        set design [file join $root design ladder.tcl]
    }
    set ladder [ratio::design $design]
    set unit [ratio::unit_ff $corner [dict get $ladder unit_w] [dict get $ladder unit_l] $folder]
    return [expr {[dict get $ladder a] * $unit}]
}

# wiring capacitors on the b10 plate in the cells that the bench ran on, in
# fF: to top it adds to the shunt, to any other net it loads the plate
proc settle::wiring {path} {
    variable plate_nets
    set text [ratio::read_text $path "cells file"]
    set result {top 0.0 plate 0.0}
    set cell ""
    set found 0
    foreach entry [parasitic::logical_lines $text $path] {
        lassign $entry line_number line
        set fields [regexp -all -inline {\S+} $line]
        switch -- [string tolower [lindex $fields 0]] {
            .subckt {
                set cell [lindex $fields 1]
                if {[dict exists $plate_nets $cell]} {
                    set found 1
                }
                continue
            }
            .ends {
                set cell ""
                continue
            }
        }
        if {![dict exists $plate_nets $cell] || ![string match -nocase c* [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] != 4} {
            error "$path:$line_number: can't parse capacitor \"$line\""
        }
        lassign $fields name one two value
        set plate [dict get $plate_nets $cell]
        if {$two eq $plate} {
            lassign [list $one $two] two one
        }
        if {$one ne $plate || $two eq $plate} {
            continue
        }
        set femto [expr {[parasitic::farads $value "$path:$line_number: $name"] * 1e15}]
        if {$femto < 0} {
            error "$path:$line_number: $name is negative: $value"
        }
        set key [expr {$two eq "top" ? "top" : "plate"}]
        dict set result $key [expr {[dict get $result $key] + $femto}]
    }
    if {!$found} {
        error "$path has neither cxc_ladder nor cxdac"
    }
    return $result
}

# the b10 shunt in series with the rest of top, plus the plate's own
# capacitance; shunt and plate in fF
proc settle::load {shunt msb_step vref plate} {
    set w10 [expr {double($msb_step) / $vref}]
    if {$w10 <= 0 || $w10 >= 1} {
        error [format "msb_step %g V over vref %g V gives w10 = %g, outside (0, 1)" $msb_step $vref $w10]
    }
    return [expr {$shunt * (1.0 - $w10) + $plate}]
}

# settling time in ns of one time constant ron * cload (ohm, fF) from the
# full msb step to 0.25 lsb
proc settle::estimate {ron cload msb_step full_scale} {
    set band [expr {0.25 * $full_scale / 256.0}]
    if {$msb_step <= $band} {
        error [format "msb_step %g V is already within the band of %g V" $msb_step $band]
    }
    return [expr {$ron * $cload * 1e-15 * log($msb_step / $band) * 1e9}]
}

# report lines and the number of misses; only the slower edge gates, both
# where they are equal. shunt is the b10 MIM in fF, wiring the dict of
# settle::wiring.
proc settle::compare {bench ron shunt vref {wiring {top 0.0 plate 0.0}}} {
    variable edges
    variable factor
    set slower [expr {max([dict get $bench rise_ns], [dict get $bench fall_ns])}]
    set w10 [expr {[dict get $bench msb_step] / double($vref)}]
    set lines [list [format "b10 shunt %.3f fF and %.3f fF of wiring to top, %.3f fF of wiring on the plate" \
                         $shunt [dict get $wiring top] [dict get $wiring plate]]]
    lappend lines [format "vref %.3f V, msb_step %.6g V, w10 %.5f, full_scale %.6g V" \
                       $vref [dict get $bench msb_step] $w10 [dict get $bench full_scale]]
    set shunt [expr {$shunt + [dict get $wiring top]}]
    lappend lines [format "%-5s %-6s %9s %10s %10s %10s %12s %7s" \
                       edge device bench_ns R_on_ohm switch_fF C_load_fF estimate_ns ratio]
    set misses 0
    foreach {edge names} $edges {
        lassign $names ron_name plate_name device
        set time [dict get $bench ${edge}_ns]
        set plate [expr {[dict get $ron $plate_name] + [dict get $wiring plate]}]
        set cload [load $shunt [dict get $bench msb_step] $vref $plate]
        set estimate [estimate [dict get $ron $ron_name] $cload \
                          [dict get $bench msb_step] [dict get $bench full_scale]]
        set ratio [expr {$time / $estimate}]
        set verdict ""
        if {$time == $slower} {
            set verdict "slower, ok"
            if {$ratio > $factor || $ratio < 1.0 / $factor} {
                set verdict "slower, MISS"
                incr misses
            }
        }
        lappend lines [string trimright [format "%-5s %-6s %9.4f %10.1f %10.3f %10.3f %12.4f %7.3f  %s" \
                           $edge $device $time [dict get $ron $ron_name] \
                           [dict get $ron $plate_name] $cload $estimate $ratio $verdict]]
    }
    return [list $lines $misses]
}

proc settle::main {argv} {
    variable root
    variable usage
    variable factor
    set options [ratio::options $argv {corner ss log "" cells "" ron ""} $usage]
    set corner [dict get $options corner]
    if {$corner ni {tt ss ff}} {
        error "unknown corner \"$corner\", expected tt, ss or ff\n$usage"
    }
    lassign [dict get $sweep::corners $corner] - - temp vref

    set log [dict get $options log]
    if {$log eq ""} {
        set log [file join $root build signoff cxdac.sim.settle spec settle $corner run.log]
    }
    set cells [dict get $options cells]
    if {$cells eq ""} {
        set cells [file join [file dirname $log] cells.spice]
    }
    set ron_log [dict get $options ron]
    if {$ron_log eq ""} {
        set ron_log [file join $root build sweep ron $corner ron.log]
        set text [sweep::run [file join $root design ron.sp] $corner]
        set channel [open $ron_log w]
        puts $channel $text
        close $channel
    }

    set bench [read_bench $log $temp]
    set ron [read_ron $ron_log $temp]
    lassign [compare $bench $ron [shunt $corner] $vref [wiring $cells]] lines misses
    puts "settle at $corner: $log, cells $cells"
    puts [join $lines \n]
    if {$misses > 0} {
        error "the slower edge is outside a factor of $factor of its estimate"
    }
    puts "settle bench agrees with the hand estimate within a factor of $factor at $corner"
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch {settle::main $::argv} message]} {
        puts stderr "settle: $message"
        exit 1
    }
}
