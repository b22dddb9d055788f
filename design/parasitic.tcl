source [file join [file dirname [file normalize [info script]]] ratio.tcl]

namespace eval parasitic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable mim_model sky130_fd_pr__cap_mim_m3_1
    variable usage "usage: tclsh design/parasitic.tcl ?-netlist FILE? ?-design FILE? ?-out FILE?"
}

# net names

proc parasitic::node_index {net} {
    if {$net eq "top"} {
        return 10
    }
    if {[regexp {^n([0-9])$} $net -> index]} {
        return $index
    }
    return ""
}

proc parasitic::plate_index {net} {
    if {[regexp {^p\[(10|[0-9])\]$} $net -> index]} {
        return $index
    }
    return ""
}

proc parasitic::node_name {index} {
    expr {$index == 10 ? "top" : "n$index"}
}

# spice value in farads, with an optional scale suffix and unit
proc parasitic::farads {value what} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    if {![regexp -nocase "^($number)(meg|mil|t|g|k|m|u|n|p|f)?(f)?\$" $value -> mantissa suffix]} {
        error "$what is not a capacitance: \"$value\""
    }
    set scale [dict get {"" 1.0 t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3
        u 1e-6 n 1e-9 p 1e-12 f 1e-15} [string tolower $suffix]]
    return [expr {[ratio::number $mantissa $what] * $scale}]
}

# netlist reader

# comment lines may sit between a line and its + continuation, as spice
# allows, so they are dropped before joining
proc parasitic::logical_lines {text path} {
    set result {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $result] == 0} {
                error "$path:$line_number: continuation with no line before it"
            }
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
            continue
        }
        lappend result [list $line_number $line]
    }
    return $result
}

proc parasitic::read_netlist {path} {
    variable mim_model
    set text [ratio::read_text $path "netlist"]
    set state before
    set nets {}
    set capacitors {}
    set mims {}
    foreach entry [logical_lines $text $path] {
        lassign $entry line_number line
        set where "$path:$line_number"
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]

        if {$first eq ".subckt"} {
            if {$state ne "before"} {
                error "$where: a second .subckt"
            }
            if {[lindex $fields 1] ne "cxc_ladder"} {
                error "$where: .subckt [lindex $fields 1], expected cxc_ladder"
            }
            foreach net [lrange $fields 2 end] {
                dict set nets $net 1
            }
            set state inside
            continue
        }
        if {$first eq ".ends"} {
            if {$state ne "inside" || [lindex $fields 1] ni {"" cxc_ladder}
                || [llength $fields] > 2} {
                error "$where: unexpected \"$line\""
            }
            set state after
            continue
        }
        if {$first eq ".end" && $state eq "after" && [llength $fields] == 1} {
            set state end
            continue
        }
        if {$state ne "inside" || ![regexp {^[cx]} $first]} {
            error "$where: can't parse \"$line\""
        }

        set name [lindex $fields 0]
        if {[string index $first 0] eq "c"} {
            if {[llength $fields] != 4} {
                error "$where: can't parse capacitor \"$line\""
            }
            lassign $fields name plus minus value
            set farads [farads $value "$where: $name"]
            if {$farads < 0} {
                error "$where: $name is negative: $value"
            }
            dict set nets $plus 1
            dict set nets $minus 1
            lappend capacitors [list $name $plus $minus $farads $where]
            continue
        }

        # device: nets, model, then key=value parameters
        set params [lsearch -all -inline -glob $fields *=*]
        set positional [lsearch -all -inline -not -glob $fields *=*]
        if {[llength $positional] < 3 ||
            [lrange $fields 0 [llength $positional]-1] ne $positional} {
            error "$where: can't parse device \"$line\""
        }
        set terminals [lrange $positional 1 end-1]
        foreach net $terminals {
            dict set nets $net 1
        }
        if {[lindex $positional end] ne $mim_model} {
            continue
        }
        if {[llength $terminals] != 2} {
            error "$where: MIM $name has [llength $terminals] terminals"
        }
        set size {m 1}
        foreach param $params {
            regexp {^([^=]*)=(.*)$} $param -> key value
            dict set size [string tolower $key] $value
        }
        foreach key {w l} {
            if {![dict exists $size $key]} {
                error "$where: MIM $name has no $key"
            }
            dict set size $key [ratio::number [dict get $size $key] "$where: $name $key"]
        }
        set count [ratio::integer [dict get $size m] "$where: $name m"]
        if {$count < 1} {
            error "$where: MIM $name has m = $count"
        }
        lappend mims [list $name {*}$terminals [dict get $size w] [dict get $size l] $count $where]
    }

    switch -- $state {
        before {error "$path has no .subckt cxc_ladder"}
        inside {error "$path has no .ends for cxc_ladder"}
    }
    return [dict create nets [dict keys $nets] capacitors $capacitors mims $mims]
}

# checks

proc parasitic::check_nodes {netlist path} {
    set nets [dict get $netlist nets]
    set missing {}
    for {set k 0} {$k <= 10} {incr k} {
        foreach net [list [node_name $k] "p\[$k\]"] {
            if {$net ni $nets} {
                lappend missing $net
            }
        }
    }
    if {[llength $missing]} {
        error "$path has no node [join $missing {, }]"
    }
}

# the tuned link whose fine unit a MIM of w x l between one and two is
proc parasitic::fine_link {tuned one two w l} {
    set ends [list [node_index $one] [node_index $two]]
    if {"" in $ends} {
        return ""
    }
    lassign [lsort -integer $ends] low high
    if {$high != $low + 1 || ![dict exists $tuned $low]} {
        return ""
    }
    foreach size [lrange [dict get $tuned $low] 1 end] {
        if {$w == [lindex $size 0] && $l == [lindex $size 1]} {
            return $low
        }
    }
    return ""
}

# a series pair hangs one unit from n0 on its mid net, which reads as
# ac ground here
proc parasitic::check_mims {netlist design path} {
    variable mim_model
    set tuned {}
    dict with design {}
    set expected {}
    for {set k 0} {$k <= 10} {incr k} {
        if {$k < 10} {
            set count $b
            set text "b = $b"
            if {[dict exists $tuned $k]} {
                set count [llength [dict get $tuned $k]]
                set text "[lindex [dict get $tuned $k] 0] units and [expr {$count - 1}] fine"
                set count [expr {[lindex [dict get $tuned $k] 0] + $count - 1}]
            }
            dict set expected "[node_name $k] [node_name [expr {$k + 1}]]" [list $count $text]
        }
        dict set expected "[node_name $k] p\[$k\]" [list $a "a = $a"]
    }
    dict set expected "n0 ground" [list [expr {$term + $pairs}] \
                                      "term + pairs = [expr {$term + $pairs}]"]

    set counts {}
    set faults {}
    foreach mim [dict get $netlist mims] {
        lassign $mim name one two w l count where
        set fine_at [fine_link $tuned $one $two $w $l]
        if {($w != $unit_w || $l != $unit_l) && $fine_at eq ""} {
            lappend faults "$where: MIM $name is $w x $l um, the unit is $unit_w x $unit_l um"
        }
        set ends {}
        foreach net [list $one $two] {
            set index [node_index $net]
            if {$index ne ""} {
                lappend ends [list 0 $index $net]
            } elseif {[plate_index $net] ne ""} {
                lappend ends [list 1 [plate_index $net] $net]
            } else {
                lappend ends [list 2 0 ground]
            }
        }
        if {[lindex $ends 0 0] != 0 && [lindex $ends 1 0] != 0} {
            continue
        }
        set key [join [lmap end [lsort -index 0 -integer [lsort -index 1 -integer $ends]] {
            lindex $end 2
        }]]
        dict incr counts $key $count
    }

    foreach key [lsort -unique [concat [dict keys $expected] [dict keys $counts]]] {
        set found [expr {[dict exists $counts $key] ? [dict get $counts $key] : 0}]
        lassign [expr {[dict exists $expected $key] ? [dict get $expected $key] : {0 "none"}}] \
            want text
        if {$found != $want} {
            lappend faults "MIM units between [join $key { and }]: $found, expected $text"
        }
    }
    if {[llength $faults]} {
        error "$path: $mim_model count\n  [join $faults "\n  "]"
    }
}

# largest relative deviation from the mean, and where it occurs
proc parasitic::spread {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    set worst 0.0
    set where 0
    if {$mean == 0} {
        return [list $mean $worst $where]
    }
    set index 0
    foreach value $values {
        set deviation [expr {abs($value - $mean) / $mean}]
        if {$deviation > $worst} {
            set worst $deviation
            set where $index
        }
        incr index
    }
    return [list $mean $worst $where]
}

# per-link values and node loads

proc parasitic::measure {netlist design path} {
    set a [dict get $design a]
    set b [dict get $design b]
    foreach key {series shunt cross vss} {
        set $key [lrepeat 11 0.0]
    }

    set faults {}
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor name one two farads where
        set value [expr {$farads * 1e15}]
        set node_one [node_index $one]
        set node_two [node_index $two]
        if {$node_one eq "" && $node_two ne ""} {
            lassign [list $one $two $node_one $node_two] two one node_two node_one
        }
        if {$node_one eq ""} {
            continue
        }
        set plate [plate_index $two]
        if {$node_two ne ""} {
            if {abs($node_one - $node_two) != 1} {
                lappend faults "$where: $name couples $one to $two, which are not adjacent"
                continue
            }
            set k [expr {min($node_one, $node_two)}]
            lset series $k [expr {[lindex $series $k] + $value}]
        } elseif {$plate eq $node_one} {
            lset shunt $plate [expr {[lindex $shunt $plate] + $value}]
        } elseif {$plate ne "" && $node_one == $plate + 1} {
            lset cross $plate [expr {[lindex $cross $plate] + $value}]
        } elseif {$plate ne ""} {
            lappend faults "$where: $name couples $one to $two, which the model has no place for"
        } else {
            lset vss $node_one [expr {[lindex $vss $node_one] + $value}]
        }
    }
    if {[llength $faults]} {
        error "$path: unexpected coupling\n  [join $faults "\n  "]"
    }

    # a tuned link's plate wiring is shared over its units and its fine unit
    set units {}
    for {set k 0} {$k < 10} {incr k} {
        set tuned [expr {[dict exists $design tuned] ? [dict get $design tuned] : {}}]
        if {[dict exists $tuned $k]} {
            lappend units [expr {[lindex [dict get $tuned $k] 0] + [llength [dict get $tuned $k]] - 1}]
        } else {
            lappend units $b
        }
    }
    return [dict create \
                xc_plate [lmap value [lrange $series 0 9] count $units {expr {$value / $count}}] \
                c_plate [lmap value $shunt {expr {$value / $a}}] \
                cross [lrange $cross 0 9] \
                vss $vss]
}

# mean and worst deviation of each per-link quantity, printed and not
# judged: the ends differ from the interior, and design/ratio.tcl takes
# every link as it is
proc parasitic::summary {par} {
    set lines {}
    foreach key {xc_plate c_plate cross vss} {
        set values {}
        foreach name $ratio::parasitic_keys {
            if {[regexp "^${key}(\\d+)\$" $name]} {
                lappend values [dict get $par $name]
            }
        }
        lassign [spread $values] mean worst where
        lappend lines [format "  %-9s mean %9.4f fF, worst %6.2f %% off at %d (%.4f fF)" \
                           $key $mean [expr {100.0 * $worst}] $where [lindex $values $where]]
    }
    return $lines
}

proc parasitic::from_netlist {path design} {
    set netlist [read_netlist $path]
    check_nodes $netlist $path
    check_mims $netlist $design $path
    set links [measure $netlist $design $path]
    set par {}
    foreach key {xc_plate c_plate cross vss} {
        set k 0
        foreach value [dict get $links $key] {
            dict set par $key$k $value
            incr k
        }
    }
    return [ratio::check_parasitic $par "parasitics of $path"]
}

proc parasitic::write {path par netlist_path} {
    set lines [list "# generated by design/parasitic.tcl from $netlist_path"]
    foreach key $ratio::parasitic_keys {
        lappend lines [format "%s %.9g" $key [dict get $par $key]]
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# command line

proc parasitic::main {argv} {
    variable root
    variable usage
    set paths [ratio::options $argv [dict create \
                   netlist [file join $root build extracted cxc_ladder.spice] \
                   design [file join $root design ladder.tcl] \
                   out [file join $root build ratio parasitic.txt]] $usage]
    set netlist_path [dict get $paths netlist]
    set design_path [dict get $paths design]
    set out_path [dict get $paths out]

    set par [from_netlist $netlist_path [ratio::design $design_path]]
    write $out_path $par $netlist_path

    set lines [list "netlist $netlist_path" "design $design_path" ""]
    lappend lines "per link, fF, xc_plate and c_plate per unit" {*}[ratio::parasitic_table $par]
    lappend lines "" {*}[summary $par]
    lappend lines "" "wrote $out_path"
    return [join $lines \n]
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch {parasitic::main $::argv} output]} {
        puts stderr "parasitic: $output"
        exit 1
    }
    puts $output
}
