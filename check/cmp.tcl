# compares the cmp bench with three hand values: the input pair's offset
# sigma from Pelgrom's law with the kit's mismatch coefficients, the
# decision time from the latch's regeneration, and the input-referred noise
# of the integrating pair

source [file join [file dirname [file dirname [file normalize [info script]]]] design ratio.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] design sweep.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] design parasitic.tcl]
source [file join [file dirname [file normalize [info script]]] settle.tcl]

namespace eval cmp {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits {pelgrom 1.5 regeneration 2.0 noise 2.0}
    variable samples 30
    variable row offset_mc
    variable device sky130_fd_pr__nfet_01v8
    variable coefficient sw_mm_vth0_sky130_fd_pr__nfet_01v8
    # the mismatch term of swx_vth, spaces removed
    variable mismatch_term "sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    variable deck_figures {gm_nfet gm_pfet c_lp c_x i_bp c_bp i_sp c_sp i_out c_out cref}
    variable reference {cref 10.0}
    variable reference_tolerance 0.001
    # each net of strongarm with its partner on the other side
    variable sides {lp ln xp xn bp bn sp sn outp outn}
    # thermal noise factor of a long-channel device in saturation; the pair
    # is 0.5 um long, over three times the minimum
    variable gamma [expr {2.0 / 3.0}]
    variable boltzmann 1.380649e-23
    variable usage "usage: tclsh check/cmp.tcl pelgrom ?-values FILE? ?-pair FILE? ?-kit FOLDER?
       tclsh check/cmp.tcl regeneration ?-corner tt|ss|ff? ?-log FILE? ?-cells FILE? ?-deck FILE?
       tclsh check/cmp.tcl noise ?-corner tt|ss|ff? ?-log FILE?"
}

proc cmp::read_deck {path temp} {
    variable deck_figures
    variable reference
    variable reference_tolerance
    set deck [settle::figures $path $deck_figures $temp]
    foreach {name value} $reference {
        if {abs([dict get $deck $name] / $value - 1.0) > $reference_tolerance} {
            error [format "%s: the %g fF reference reads %g fF" $path $value [dict get $deck $name]]
        }
    }
    return $deck
}

# pelgrom

# the matching coefficient in V um, set once in models_global.spice
proc cmp::kit_coefficient {folder} {
    variable coefficient
    set path [file join $folder models_global.spice]
    set text [ratio::read_text $path "kit model file"]
    set lines [regexp -all -inline -line "^\\s*\\+?\\s*$coefficient\\s*=.*\$" $text]
    if {[llength $lines] == 0} {
        error "$path has no $coefficient"
    }
    if {[llength $lines] > 1} {
        error "$path sets $coefficient more than once"
    }
    if {![regexp "=\\s*(\\S+?)\\s*(;.*)?\$" [lindex $lines 0] -> value]} {
        error "can't parse $coefficient in $path: [lindex $lines 0]"
    }
    set value [ratio::number $value "$coefficient in $path"]
    if {$value <= 0} {
        error "$coefficient in $path is not positive: $value"
    }
    return $value
}

# the nine numbers of the delvto geometry factor of the device's subcircuit,
# (a*b/l+c)*(d*e/w+f)*(g*h/(w*l)+i), after checking that swx_vth carries the
# mismatch term over sqrt(l*w*mult)
proc cmp::kit_geometry {folder} {
    variable device
    variable mismatch_term
    set path [file join $folder models_fet.spice]
    set text [ratio::read_text $path "kit model file"]
    if {![regexp -line -indices "^\\s*\\.subckt\\s+$device\\s" $text found]} {
        error "$path has no subcircuit $device"
    }
    set start [lindex $found 0]
    if {![regexp -line -indices -start $start {^\s*\.ends\M} $text end]} {
        error "$path: subcircuit $device has no .ends"
    }
    set body [string range $text $start [lindex $end 0]]
    set joined [join [lmap entry [parasitic::logical_lines $body $path] {lindex $entry 1}] \n]
    set squeezed [string map {" " "" "\t" ""} $joined]

    if {![regexp {swx_vth=\{([^\}]*)\}} $squeezed -> swx]} {
        error "$path: $device has no swx_vth"
    }
    if {[string first $mismatch_term $swx] < 0} {
        error "$path: swx_vth of $device is not of a recognised form: $swx"
    }
    set forms [regexp -all -inline {delvto=\{[^\}]*\}} $squeezed]
    if {[llength $forms] != 1} {
        error "$path: $device has [llength $forms] delvto lines, expected one"
    }
    set n {([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)}
    set pattern "^delvto=\\{swx_vth\\*\\($n\\*$n/l\\+$n\\)\\*\\($n\\*$n/w\\+$n\\)\\*\\($n\\*$n/\\(w\\*l\\)\\+$n\\)\\}\$"
    set numbers [lrange [regexp -inline $pattern [lindex $forms 0]] 1 end]
    if {[llength $numbers] != 9} {
        error "$path: delvto of $device is not of a recognised form: [lindex $forms 0]"
    }
    return [lmap value $numbers {ratio::number $value "delvto of $device in $path"}]
}

proc cmp::geometry_factor {numbers w l} {
    lassign $numbers a b c d e f g h i
    return [expr {($a * $b / $l + $c) * ($d * $e / $w + $f) * ($g * $h / ($w * $l) + $i)}]
}

# fingers of each side of diff_pair: {inp {count w l} inn {count w l}};
# dummies have every terminal on vss
proc cmp::pair {path} {
    variable device
    set text [ratio::read_text $path "pair netlist"]
    set sides {}
    set cell ""
    set found 0
    foreach entry [parasitic::logical_lines $text $path] {
        lassign $entry line_number line
        set fields [regexp -all -inline {\S+} $line]
        switch -- [string tolower [lindex $fields 0]] {
            .subckt {
                set cell [lindex $fields 1]
                if {$cell eq "diff_pair"} {
                    set found 1
                }
                continue
            }
            .ends {
                set cell ""
                continue
            }
        }
        if {$cell ne "diff_pair"} {
            continue
        }
        set where "$path:$line_number"
        lassign $fields name drain gate source body model
        if {![string match -nocase x* $name] || $model ne $device} {
            error "$where: $name is not a $device"
        }
        set sizes {}
        foreach parameter [lrange $fields 6 end] {
            if {![regexp {^(\w+)=(\S+)$} $parameter -> key value] || $key ni {w l}} {
                error "$where: $name has \"$parameter\", only w and l are read"
            }
            dict set sizes $key [ratio::number $value "$where: $name $key"]
        }
        if {![dict exists $sizes w] || ![dict exists $sizes l]} {
            error "$where: $name has no w or l"
        }
        if {$gate eq "vss" && $drain eq "vss" && $source eq "vss"} {
            continue
        }
        if {$gate ni {inp inn}} {
            error "$where: $name has its gate on $gate, neither inp nor inn"
        }
        set size [list [dict get $sizes w] [dict get $sizes l]]
        if {[dict exists $sides $gate]} {
            lassign [dict get $sides $gate] count w l
            if {[list $w $l] ne $size} {
                error "$where: $name is [join $size /], the other fingers on $gate are $w/$l"
            }
            dict set sides $gate [list [incr count] $w $l]
        } else {
            dict set sides $gate [list 1 {*}$size]
        }
    }
    if {!$found} {
        error "$path has no diff_pair"
    }
    foreach side {inp inn} {
        if {![dict exists $sides $side]} {
            error "$path: no finger on $side"
        }
    }
    return $sides
}

# offset sigma in mV of the pair: each finger draws its own threshold, so a
# side of N has sigma / sqrt(N), and the two sides add in quadrature
proc cmp::pelgrom_hand {coefficient numbers sides} {
    set variance 0.0
    foreach side {inp inn} {
        lassign [dict get $sides $side] count w l
        set finger [expr {$coefficient * [geometry_factor $numbers $w $l] / sqrt($w * $l)}]
        set variance [expr {$variance + $finger ** 2 / $count}]
    }
    return [expr {sqrt($variance) * 1e3}]
}

# the samples of the offset_mc row in values.csv, since the sigma row holds
# only its statistic: {netlist N values {...}}; exactly the count of samples
# of one corner, each once, in mV
proc cmp::samples {path} {
    variable row
    variable samples
    set text [ratio::read_text $path "values file"]
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: header is \"[lindex $lines 0]\", not row,where,value,unit,netlist"
    }
    set values {}
    set seen {}
    set corners {}
    set netlists {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [split $line ,]
        if {[lindex $fields 0] ne $row} {
            continue
        }
        set where "$path:$line_number"
        if {[llength $fields] != 5} {
            error "$where: expected 5 fields, got \"$line\""
        }
        lassign $fields - place value unit netlist
        if {![regexp {^(\w+) sample ([0-9]+)$} $place -> corner sample]} {
            error "$where: \"$place\" is not a sample"
        }
        if {[dict exists $seen $sample]} {
            error "$where: $corner sample $sample is listed twice"
        }
        dict set seen $sample 1
        if {$unit ne "mV"} {
            error "$where: $row is in \"$unit\", expected mV"
        }
        lappend values [ratio::number $value "$where: $row"]
        if {$corner ni $corners} {
            lappend corners $corner
        }
        if {$netlist ni $netlists} {
            lappend netlists $netlist
        }
    }
    if {[llength $corners] > 1} {
        error "$path: $row samples of corners [join $corners {, }], expected one"
    }
    if {[llength $netlists] > 1} {
        error "$path: $row samples of netlists [join $netlists {, }], expected one"
    }
    if {[llength $values] != $samples} {
        error "$path: [llength $values] $row samples, expected $samples"
    }
    return [dict create corner [lindex $corners 0] netlist [lindex $netlists 0] values $values]
}

# sigma about the mean, n - 1
proc cmp::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "sigma needs two values, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# regeneration

# wiring capacitance in fF on each net of strongarm in the cells file; a
# capacitor to the net's partner counts twice, as both move apart
proc cmp::wiring {path} {
    variable sides
    set text [ratio::read_text $path "cells file"]
    set partners {}
    foreach {one two} $sides {
        dict set partners $one $two
        dict set partners $two $one
    }
    set result [dict map {net -} $partners {expr {0.0}}]
    set cell ""
    set found 0
    foreach entry [parasitic::logical_lines $text $path] {
        lassign $entry line_number line
        set fields [regexp -all -inline {\S+} $line]
        switch -- [string tolower [lindex $fields 0]] {
            .subckt {
                set cell [lindex $fields 1]
                if {$cell eq "strongarm"} {
                    set found 1
                }
                continue
            }
            .ends {
                set cell ""
                continue
            }
        }
        if {$cell ne "strongarm" || ![string match -nocase c* [lindex $fields 0]]} {
            continue
        }
        if {[llength $fields] != 4} {
            error "$path:$line_number: can't parse capacitor \"$line\""
        }
        lassign $fields name one two value
        set femto [expr {[parasitic::farads $value "$path:$line_number: $name"] * 1e15}]
        if {$femto < 0} {
            error "$path:$line_number: $name is negative: $value"
        }
        foreach {net other} [list $one $two $two $one] {
            if {![dict exists $partners $net]} {
                continue
            }
            set weight [expr {$other eq [dict get $partners $net] ? 2.0 : 1.0}]
            dict set result $net [expr {[dict get $result $net] + $weight * $femto}]
        }
    }
    if {!$found} {
        error "$path has no strongarm"
    }
    return $result
}

# the larger wiring of a net and its partner, and the net that has it
proc cmp::worse {wiring one two} {
    if {[dict get $wiring $two] > [dict get $wiring $one]} {
        return [list [dict get $wiring $two] $two]
    }
    return [list [dict get $wiring $one] $one]
}

# hand decision time in ns from the bench's integration (t_int_ns,
# gm_pair_us, lsb_mv), the deck's latch and the wiring; units fF, uS, uA, ns.
# integration: the pair's differential current gm_pair vin flows for t_int
# and is shared by the capacitance of one side, xp and lp, since the latch
# nfets conduct for most of it; this underrates what the nfets pass on,
# which ln() forgives. regeneration: tau = C_lp / (gm_n + gm_p) from that
# differential to vdd/2. output path: the buffer pair and the nand, each
# C (vdd/2) / I from a step.
proc cmp::regeneration_hand {bench deck wiring vdd} {
    set c_lp [expr {[dict get $deck c_lp] + [lindex [worse $wiring lp ln] 0]}]
    set c_x [expr {[dict get $deck c_x] + [lindex [worse $wiring xp xn] 0]}]
    set gm [expr {[dict get $deck gm_nfet] + [dict get $deck gm_pfet]}]
    set tau [expr {$c_lp / $gm}]
    set vin [expr {0.25 * [dict get $bench lsb_mv] * 1e-3}]
    set t_int [dict get $bench t_int_ns]
    set step [expr {[dict get $bench gm_pair_us] * $vin * $t_int / ($c_x + $c_lp)}]
    set gain [expr {$vdd / 2.0 / $step}]
    if {$gain <= 1.0} {
        error [format "integration alone leaves %.4g V on lp, past vdd/2 = %.4g V" $step [expr {$vdd / 2.0}]]
    }
    set output 0.0
    foreach {stage one two} {bp bp bn sp sp sn out outp outn} {
        set c [expr {[dict get $deck c_$stage] + [lindex [worse $wiring $one $two] 0]}]
        set output [expr {$output + $c * $vdd / 2.0 / [dict get $deck i_$stage]}]
    }
    set estimate [expr {$t_int + $tau * log($gain) + $output}]
    return [dict create c_lp $c_lp c_x $c_x gm $gm tau $tau vin $vin step $step gain $gain \
                output $output estimate $estimate]
}

# noise

# input-referred rms noise in uV of the pair integrating for t_int: two
# devices of 4 k T gamma gm each over a bandwidth 1 / (2 t_int), referred
# through gm, give 4 k T gamma / (gm t_int)
proc cmp::noise_hand {gm_us t_int_ns temp_c} {
    variable gamma
    variable boltzmann
    set kelvin [expr {$temp_c + 273.15}]
    return [expr {sqrt(4.0 * $boltzmann * $kelvin * $gamma / ($gm_us * 1e-6 * $t_int_ns * 1e-9)) * 1e6}]
}

# comparison

# the report line of a comparison and 1 if it misses
proc cmp::compare {name measured hand unit} {
    variable limits
    set limit [dict get $limits $name]
    set ratio [expr {double($measured) / $hand}]
    set miss [expr {$ratio > $limit || $ratio < 1.0 / $limit}]
    set line [format "%s: bench %.4g %s, hand %.4g %s, ratio %.3f, limit %g either way: %s" \
                  $name $measured $unit $hand $unit $ratio $limit [expr {$miss ? "MISS" : "ok"}]]
    return [list $line $miss]
}

proc cmp::corner {options} {
    variable usage
    set corner [dict get $options corner]
    if {$corner ni {tt ss ff}} {
        error "unknown corner \"$corner\", expected tt, ss or ff\n$usage"
    }
    return $corner
}

proc cmp::bench_log {options corner} {
    variable root
    set log [dict get $options log]
    if {$log eq ""} {
        set log [file join $root build signoff cxdac.sim.cmp spec cmp $corner run.log]
    }
    return $log
}

proc cmp::pelgrom {argv} {
    variable root
    variable usage
    variable coefficient
    set options [ratio::options $argv {values "" pair "" kit ""} $usage]
    set values [dict get $options values]
    if {$values eq ""} {
        set values [file join $root build signoff cxdac.sim.cmp spec values.csv]
    }
    set pair [dict get $options pair]
    if {$pair eq ""} {
        set pair [file join $root netlist diff_pair.spice]
    }
    set kit [dict get $options kit]
    if {$kit eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            error "PDK_ROOT is not set, so the mismatch coefficients of the kit can't be read"
        }
        set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    }
    set measured [samples $values]
    set a [kit_coefficient $kit]
    set numbers [kit_geometry $kit]
    set sides [pair $pair]
    set hand [pelgrom_hand $a $numbers $sides]
    set fingers [lmap side {inp inn} {
        lassign [dict get $sides $side] count w l
        format "%s %d of %g/%g um, factor %.4f" $side $count $w $l [geometry_factor $numbers $w $l]
    }]
    puts [format "pelgrom at %s on the %s netlist: %s, %s = %.4g V um, %s" \
              [dict get $measured corner] [dict get $measured netlist] $values $coefficient $a [join $fingers "; "]]
    return [list $values offset_mc [compare pelgrom [sigma [dict get $measured values]] $hand mV]]
}

proc cmp::regeneration {argv} {
    variable root
    variable usage
    set options [ratio::options $argv {corner ss log "" cells "" deck ""} $usage]
    set corner [corner $options]
    lassign [dict get $sweep::corners $corner] - - temp vdd
    set log [bench_log $options $corner]
    set cells [dict get $options cells]
    if {$cells eq ""} {
        set cells [file join [file dirname $log] cells.spice]
    }
    set bench [settle::figures $log {delay_ns lsb_mv t_int_ns gm_pair_us} $temp]
    set wiring [wiring $cells]
    set deck_log [dict get $options deck]
    if {$deck_log eq ""} {
        set text [sweep::run [file join $root design regeneration.sp] $corner]
        set deck_log [file join $root build sweep regeneration $corner regeneration.log]
        set channel [open $deck_log w]
        puts $channel $text
        close $channel
    }
    set deck [read_deck $deck_log $temp]
    set hand [regeneration_hand $bench $deck $wiring $vdd]
    puts [format "regeneration at %s: %s, cells %s, deck %s" $corner $log $cells $deck_log]
    puts [format "C_lp %.3f fF, gm %.1f uS, tau %.4f ns; C_x %.3f fF, vin %.4g mV, lp gets %.4g mV, gain %.1f; t_int %.4f ns, output path %.4f ns" \
              [dict get $hand c_lp] [dict get $hand gm] [dict get $hand tau] [dict get $hand c_x] \
              [expr {[dict get $hand vin] * 1e3}] [expr {[dict get $hand step] * 1e3}] [dict get $hand gain] \
              [dict get $bench t_int_ns] [dict get $hand output]]
    return [list $log delay_ns [compare regeneration [dict get $bench delay_ns] [dict get $hand estimate] ns]]
}

proc cmp::noise {argv} {
    variable usage
    variable gamma
    set options [ratio::options $argv {corner ss log ""} $usage]
    set corner [corner $options]
    lassign [dict get $sweep::corners $corner] - - temp
    set log [bench_log $options $corner]
    set bench [settle::figures $log {noise_uv gm_pair_us t_int_ns} $temp]
    set hand [noise_hand [dict get $bench gm_pair_us] [dict get $bench t_int_ns] $temp]
    puts [format "noise at %s: %s, %.2f K, gamma %.4f, gm_pair %.5g uS, t_int %.5g ns" $corner $log \
              [expr {$temp + 273.15}] $gamma [dict get $bench gm_pair_us] [dict get $bench t_int_ns]]
    return [list $log noise_uv [compare noise [dict get $bench noise_uv] $hand uV]]
}

proc cmp::main {argv} {
    variable usage
    variable limits
    set argv [lassign $argv name]
    if {$name ni [dict keys $limits]} {
        error "unknown comparison \"$name\"\n$usage"
    }
    lassign [$name $argv] path figure result
    lassign $result line miss
    puts $line
    if {$miss} {
        error [format "%s: %s is outside a factor of %g of the hand value" $path $figure [dict get $limits $name]]
    }
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch {cmp::main $::argv} message]} {
        puts stderr "cmp: $message"
        exit 1
    }
}
