# share of the reset devices in the .noise of top against kt/c, with c = c10 / w10

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design ratio.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23
    variable tolerance 0.2
    variable reset_model msky130_fd_pr__nfet_01v8_lvt
    variable usage "usage: tclsh check/noise.tcl ?FOLDER?   (default: the tt run of the calib bench)"
}

# corner and temperature of the run deck
proc noise::run_conditions {path} {
    set text [ratio::read_text $path "run deck"]
    if {![regexp -line {/corners/(tt|ss|ff)\.spice\s*$} $text -> corner]} {
        error "$path: no corner include"
    }
    if {![regexp -line {^\.temp\s+(\S+)\s*$} $text -> temp]} {
        error "$path: no .temp line"
    }
    list $corner [ratio::number $temp "$path: .temp"]
}

# squared noise at top of every device, grouped by the model of its dut instance
proc noise::shares {path} {
    set text [ratio::read_text $path "noise summary"]
    set shares [dict create]
    set total ""
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([io]noise_total\S*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path: unparsed line \"$line\""
        }
        set value [ratio::number $value "$path: $name"]
        if {$name eq "onoise_total"} {
            set total $value
        } elseif {[regexp {^onoise_total\.m\.xdut\.[^.]+\.([^.]+)$} $name -> model]} {
            set sum [expr {[dict exists $shares $model] ? [dict get $shares $model] : 0.0}]
            dict set shares $model [expr {$sum + $value ** 2}]
        }
    }
    if {$total eq ""} {
        error "$path: no onoise_total"
    }
    list $total $shares
}

proc noise::figures {folder} {
    variable boltzmann
    variable reset_model
    lassign [run_conditions [file join $folder run.sp]] corner temp
    set weights [ratio::key_values [file join $folder analog.txt] "analog weights" {0 1 2 3 4 5 6 7 8 9 10}]
    if {![dict exists $weights 10]} {
        error "[file join $folder analog.txt]: no weight of bit 10"
    }
    set w10 [ratio::number [dict get $weights 10] "w10"]
    if {$w10 <= 0.0 || $w10 >= 1.0} {
        error "w10 is not a share of the plate step: $w10"
    }
    lassign [shares [file join $folder top_noise.txt]] total shares
    if {![dict exists $shares $reset_model]} {
        error "no $reset_model in the noise summary, so no reset device share"
    }

    source [file join $::root design ladder.tcl]
    set c10 [expr {$ladder(a) * [ratio::unit_ff $corner $ladder(unit_w) $ladder(unit_l)] * 1e-15}]
    set ctop [expr {$c10 / $w10}]
    set hand [expr {sqrt($boltzmann * ($temp + 273.15) / $ctop) * 1e6}]
    set reset [expr {sqrt([dict get $shares $reset_model]) * 1e6}]
    dict create corner $corner temp $temp c10 $c10 w10 $w10 ctop $ctop hand $hand reset $reset \
        ratio [expr {$reset / $hand}] total [expr {$total * 1e6}] shares $shares
}

proc noise::check {folder {channel stdout}} {
    variable tolerance
    variable reset_model
    set figures [figures $folder]
    dict with figures {
        puts $channel [format "corner %s, %.1f C: c10 %.2f fF, w10 %.6f, c at top %.1f fF" $corner $temp [expr {$c10 * 1e15}] $w10 [expr {$ctop * 1e15}]]
        puts $channel [format "kt/c at top %.2f uV, reset devices in .noise %.2f uV, ratio %.4f (within %.0f %%)" \
                  $hand $reset $ratio [expr {$tolerance * 100}]]
        dict for {model share} $shares {
            if {$model ne $reset_model} {
                puts $channel [format "  other share %s %.2f uV" $model [expr {sqrt($share) * 1e6}]]
            }
        }
        puts $channel [format "total at top %.2f uV" $total]
    }
    expr {abs([dict get $figures ratio] - 1.0) <= $tolerance}
}

if {[info script] eq $::argv0} {
    if {[llength $argv] > 1} {
        puts stderr $noise::usage
        exit 2
    }
    set folder [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build signoff cxdac.sim.calib spec calib tt]}]
    if {[catch {noise::check $folder} pass]} {
        puts stderr "noise check: $pass"
        exit 1
    }
    if {!$pass} {
        puts "noise check: FAIL"
        exit 1
    }
    puts "noise check: PASS"
}
