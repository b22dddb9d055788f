source [file join [file dirname [file dirname [file normalize [info script]]]] design ratio.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] design sweep.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] design parasitic.tcl]
source [file join [file dirname [file normalize [info script]]] settle.tcl]

namespace eval rom_access {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable factor 2.0
    variable device_figures {idsat_nfet idsat_pfet ron_ref supply vswitch sense_wp sense_wn
        cgate_nfet cgate_pfet cdrain_nfet cdrain_pfet cref}
    variable references {ron_ref 1000.0 cref 10.0}
    variable reference_tolerance 0.001
    # the devices of design/rom_devices.sp
    variable unit_width 0.84
    variable unit_length 0.15
    variable models {sky130_fd_pr__nfet_01v8 nfet sky130_fd_pr__pfet_01v8 pfet}
    variable rails {nfet vss pfet vdd}
    # the read bench's load on each q, in fF
    variable output_load 20.0
    variable cells {array column decoder clkbuf}
    variable usage "usage: tclsh check/rom_access.tcl ?-corner tt|ss|ff? ?-log FILE | -access NS? ?-array FILE?
       ?-column FILE? ?-decoder FILE? ?-clkbuf FILE? ?-devices FILE?"
}

# devices and capacitors of one flat subcircuit: devices as
# {name drain gate source type width length}, capacitors as {one two fF}
proc rom_access::read_netlist {path cell} {
    variable models
    set text [ratio::read_text $path "netlist"]
    set devices {}
    set capacitors {}
    set state before
    foreach entry [parasitic::logical_lines $text $path] {
        lassign $entry line_number line
        set where "$path:$line_number"
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt"} {
            if {[lindex $fields 1] eq $cell} {
                if {$state ne "before"} {
                    error "$where: a second .subckt $cell"
                }
                set state inside
            } elseif {$state eq "inside"} {
                error "$where: .subckt [lindex $fields 1] inside $cell"
            }
            continue
        }
        if {$first eq ".ends"} {
            if {$state eq "inside"} {
                set state after
            }
            continue
        }
        if {$state ne "inside"} {
            continue
        }
        switch -glob -- $first {
            c* {
                if {[llength $fields] != 4} {
                    error "$where: can't parse capacitor \"$line\""
                }
                lassign $fields name one two value
                set femto [expr {[parasitic::farads $value "$where: $name"] * 1e15}]
                if {$femto < 0} {
                    error "$where: $name is negative: $value"
                }
                lappend capacitors [list $one $two $femto]
            }
            x* {
                if {[llength $fields] < 6 || ![dict exists $models [lindex $fields 5]]} {
                    error "$where: expected a [join [dict keys $models] { or }] device, got \"$line\""
                }
                lassign $fields name drain gate source - model
                set sizes {}
                foreach field [lrange $fields 6 end] {
                    if {![regexp {^(\w+)=(\S+)$} $field -> key value]} {
                        error "$where: can't parse \"$field\" of $name"
                    }
                    set key [string tolower $key]
                    if {$key ni {w l ad as pd ps m mult}} {
                        error "$where: unknown parameter $key of $name"
                    }
                    dict set sizes $key [ratio::number $value "$where: $key of $name"]
                }
                foreach key {w l} {
                    if {![dict exists $sizes $key] || [dict get $sizes $key] <= 0} {
                        error "$where: $name has no positive $key"
                    }
                }
                # a multiplier counts as more width
                set width [dict get $sizes w]
                foreach key {m mult} {
                    if {[dict exists $sizes $key]} {
                        set width [expr {$width * [dict get $sizes $key]}]
                    }
                }
                lappend devices [list $name $drain $gate $source [dict get $models $model] \
                                     $width [dict get $sizes l]]
            }
            default {
                error "$where: can't read \"$line\" as a capacitor or a device"
            }
        }
    }
    if {$state eq "before"} {
        error "$path has no .subckt $cell"
    }
    if {$state eq "inside"} {
        error "$path: .subckt $cell has no .ends"
    }
    dict create devices $devices capacitors $capacitors
}

# the device figures of the corner, with the supply the deck ran at
proc rom_access::read_devices {path temp vdd} {
    variable device_figures
    variable references
    variable reference_tolerance
    set units [settle::figures $path $device_figures $temp]
    foreach {name value} $references {
        if {abs([dict get $units $name] / $value - 1.0) > $reference_tolerance} {
            error [format "%s: the %g reference reads %g" $path $value [dict get $units $name]]
        }
    }
    if {abs([dict get $units supply] / $vdd - 1.0) > 1e-6} {
        error [format "%s: ran at %g V, the corner is at %g V" $path [dict get $units supply] $vdd]
    }
    if {[dict get $units vswitch] >= $vdd} {
        error [format "%s: vswitch %g V is not below the supply" $path [dict get $units vswitch]]
    }
    return $units
}

# the read bench's access_ns from its log, or a figure given
proc rom_access::read_access {log access temp} {
    if {$access ne ""} {
        set access [ratio::number $access "access time"]
        if {$access <= 0} {
            error "access time is not positive: $access"
        }
        return $access
    }
    dict get [settle::figures $log {access_ns} $temp] access_ns
}

# sum in fF of the capacitors from net to any other net
proc rom_access::wiring {netlist net} {
    set total 0.0
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor one two femto
        if {($one eq $net) != ($two eq $net)} {
            set total [expr {$total + $femto}]
        }
    }
    return $total
}

# devices with their gate on net, or a diffusion on it (once for each)
proc rom_access::on_gate {netlist net} {
    lmap device [dict get $netlist devices] {
        if {[lindex $device 2] ne $net} {
            continue
        }
        set device
    }
}

proc rom_access::on_diffusion {netlist net} {
    set result {}
    foreach device [dict get $netlist devices] {
        foreach terminal [list [lindex $device 1] [lindex $device 3]] {
            if {$terminal eq $net} {
                lappend result $device
            }
        }
    }
    return $result
}

# capacitance in fF of gates or diffusions, scaled from the unit device by
# gate area or by width
proc rom_access::gates {units devices} {
    variable unit_width
    variable unit_length
    set total 0.0
    foreach device $devices {
        lassign $device - - - - type width length
        set total [expr {$total + [dict get $units cgate_$type] * $width * $length / ($unit_width * $unit_length)}]
    }
    return $total
}

proc rom_access::diffusions {units devices} {
    variable unit_width
    set total 0.0
    foreach device $devices {
        lassign $device - - - - type width
        set total [expr {$total + [dict get $units cdrain_$type] * $width / $unit_width}]
    }
    return $total
}

# everything on a net in fF: its capacitors, diffusions and gates
proc rom_access::load {netlist units net} {
    expr {[wiring $netlist $net] + [diffusions $units [on_diffusion $netlist $net]] \
              + [gates $units [on_gate $netlist $net]]}
}

proc rom_access::of_type {devices type} {
    lmap device $devices {
        if {[lindex $device 4] ne $type} {
            continue
        }
        set device
    }
}

# nets of a pattern such as {^bl\[(\d+)\]$}, in index order
proc rom_access::indexed_nets {netlist pattern} {
    set nets {}
    foreach capacitor [dict get $netlist capacitors] {
        lappend nets {*}[lrange $capacitor 0 1]
    }
    foreach device [dict get $netlist devices] {
        lappend nets {*}[lrange $device 1 3]
    }
    set found {}
    foreach net [lsort -unique $nets] {
        if {[regexp $pattern $net -> index]} {
            lappend found [list [scan $index %d] $net]
        }
    }
    lmap entry [lsort -integer -index 0 $found] {lindex $entry 1}
}

# devices of one type as branches {gate one two width length names}:
# fingers with the same gate, nets and length are one branch of their
# summed width
proc rom_access::branches {netlist type} {
    set widths {}
    set names {}
    foreach device [of_type [dict get $netlist devices] $type] {
        lassign $device name drain gate source - width length
        if {$drain eq $source} {
            continue
        }
        set key [list $gate {*}[lsort [list $drain $source]] $length]
        dict set widths $key [expr {[dict exists $widths $key] ? [dict get $widths $key] + $width : $width}]
        dict lappend names $key $name
    }
    lmap key [dict keys $widths] {
        lassign $key gate one two length
        list $gate $one $two [dict get $widths $key] $length [dict get $names $key]
    }
}

# series paths of branches of one type from net to net, through no rail
# on the way; each path a list of branches, from the first net on
proc rom_access::paths {netlist type from to} {
    variable rails
    set result {}
    set open [list [list $from {} [list $from]]]
    while {[llength $open]} {
        set open [lassign $open entry]
        lassign $entry net path visited
        foreach branch [branches $netlist $type] {
            lassign $branch - one two
            if {$one eq $net} {
                set next $two
            } elseif {$two eq $net} {
                set next $one
            } else {
                continue
            }
            if {$next eq $to} {
                lappend result [list {*}$path $branch]
            } elseif {$next ni $visited && $next ni [dict values $rails]} {
                lappend open [list $next [list {*}$path $branch] [list {*}$visited $next]]
            }
        }
    }
    return $result
}

# standard switching resistance in ohm of one device type at the unit
# size, 3/4 vdd over the saturation current
proc rom_access::unit_ohm {units type} {
    expr {0.75 * [dict get $units supply] / ([dict get $units idsat_$type] * 1e-6)}
}

# switching resistance in ohm of a series path, each branch scaled from the
# unit device by width; the saturation current holds for the unit length only
proc rom_access::path_ohm {units type path cell} {
    variable unit_width
    variable unit_length
    set total 0.0
    foreach branch $path {
        lassign $branch - - - width length names
        if {abs($length / $unit_length - 1.0) > 1e-6} {
            error "$cell: [join $names {, }] has l=$length, the saturation current is read at l=$unit_length"
        }
        set total [expr {$total + [unit_ohm $units $type] * $unit_width / $width}]
    }
    return $total
}

# paths that hold a branch gated by net
proc rom_access::through {paths net} {
    lmap path $paths {
        if {$net ni [lmap branch $path {lindex $branch 0}]} {
            continue
        }
        set path
    }
}

# the slowest of a set of paths, as {ohm path}
proc rom_access::slowest {units type paths cell} {
    set worst {}
    foreach path $paths {
        set ohm [path_ohm $units $type $path $cell]
        if {$worst eq "" || $ohm > [lindex $worst 0]} {
            set worst [list $ohm $path]
        }
    }
    return $worst
}

# the one input net of the pull-ups or pull-downs from net to its rail
proc rom_access::driver {netlist units type net cell} {
    variable rails
    set paths [paths $netlist $type $net [dict get $rails $type]]
    if {[llength $paths] == 0} {
        error "$cell: no $type drives $net"
    }
    set inputs [lsort -unique [lmap path $paths {lindex $path 0 0}]]
    if {[llength $inputs] != 1} {
        error "$cell: $net is driven by ${type}s on [join $inputs {, }], expected one input"
    }
    lassign [slowest $units $type $paths $cell] ohm path
    dict create input [lindex $inputs 0] ohm $ohm devices [llength $path]
}

proc rom_access::delay {ohm femto} {
    expr {log(2.0) * $ohm * $femto * 1e-6}
}

# clk to clkn through the first inverter, clkn to clkp through the second;
# clkp drives the clk pins of the decoder, the array and every column
proc rom_access::clock {clkbuf decoder array column columns units} {
    set rise [driver $clkbuf $units pfet clkp rom_clkbuf]
    set inner [dict get $rise input]
    set fall [slowest $units nfet [through [paths $clkbuf nfet $inner vss] clk] rom_clkbuf]
    if {$fall eq ""} {
        error "rom_clkbuf: no nfet from $inner to vss gated by clk"
    }
    foreach cell {decoder array column} {
        if {[llength [on_gate [set $cell] clk]] == 0} {
            error "rom_$cell: no gate on clk"
        }
    }
    set first [load $clkbuf $units $inner]
    set second [expr {[load $clkbuf $units clkp] + [load $decoder $units clk] + [load $array $units clk] \
                          + $columns * [load $column $units clk]}]
    list [dict create name "clock buffer, clk to $inner" ohm [lindex $fall 0] load $first \
              delay [delay [lindex $fall 0] $first]] \
        [dict create name "clock buffer, $inner to clkp" ohm [dict get $rise ohm] load $second \
             delay [delay [dict get $rise ohm] $second]]
}

# the decoder row with the slowest nand and wordline inverter: the nand's
# pull-down into the inverter's input, the inverter's pull-up into the
# wordline, its cell gates and wiring in the array and the decoder
proc rom_access::row {array decoder units} {
    set nets [indexed_nets $array {^wl\[(\d+)\]$}]
    if {[llength $nets] == 0} {
        error "rom_array has no wordline wl\[i\]"
    }
    set worst {}
    foreach net $nets {
        set rise [driver $decoder $units pfet $net rom_decoder]
        set input [dict get $rise input]
        set fall [slowest $units nfet [paths $decoder nfet $input vss] rom_decoder]
        if {$fall eq ""} {
            error "rom_decoder: no nfet path from $input to vss"
        }
        set nand [load $decoder $units $input]
        set wordline [expr {[load $array $units $net] + [load $decoder $units $net]}]
        set stages [list \
            [dict create name "nand into $input" ohm [lindex $fall 0] load $nand \
                 delay [delay [lindex $fall 0] $nand] devices [llength [lindex $fall 1]]] \
            [dict create name "wordline inverter into $net" ohm [dict get $rise ohm] load $wordline \
                 delay [delay [dict get $rise ohm] $wordline]]]
        set sum [expr {[dict get [lindex $stages 0] delay] + [dict get [lindex $stages 1] delay]}]
        if {$worst eq "" || $sum > [lindex $worst 0]} {
            set worst [list $sum $stages]
        }
    }
    lindex $worst 1
}

# the mux of each column line, the sense node they share, and the sense
# inverter, whose widths must be those that the device deck repeats
proc rom_access::column_nodes {column units} {
    set sense ""
    set lines {}
    foreach line {bl0 bl1} select {s0 s1} {
        set mux [lmap branch [branches $column nfet] {
            lassign $branch gate one two
            if {$gate ne $select || ($one ne $line && $two ne $line)} {
                continue
            }
            set branch
        }]
        if {[llength $mux] != 1} {
            error "rom_column: [llength $mux] nfets from $line with their gate on $select, expected one"
        }
        lassign [lindex $mux 0] - one two
        set node [expr {$one eq $line ? $two : $one}]
        if {$sense ne "" && $node ne $sense} {
            error "rom_column: the mux joins bl0 to $sense and bl1 to $node, expected one sense node"
        }
        set sense $node
        dict set lines $line [list [lindex $mux 0]]
    }
    set outputs [lsort -unique [lmap device [of_type [on_gate $column $sense] pfet] {
        lassign $device - drain - source
        expr {$drain eq "vdd" ? $source : $drain}
    }]]
    if {[llength $outputs] == 0} {
        error "rom_column: no pfet with its gate on the sense node $sense"
    }
    if {[llength $outputs] != 1 || $outputs eq "vdd"} {
        error "rom_column: the pfets gated by $sense drive [join $outputs {, }], expected one net apart from vdd"
    }
    set output [lindex $outputs 0]
    set widths {}
    foreach type {pfet nfet} rail {vdd vss} {
        set width 0.0
        foreach path [through [paths $column $type $output $rail] $sense] {
            if {[llength $path] == 1} {
                set width [expr {$width + [lindex $path 0 3]}]
            }
        }
        lappend widths $width
    }
    lassign $widths wp wn
    if {abs($wp - [dict get $units sense_wp]) > 1e-6 || abs($wn - [dict get $units sense_wn]) > 1e-6} {
        error [format "rom_column: the sense inverter is %g/%g um, the device deck repeats %g/%g um" \
                   $wp $wn [dict get $units sense_wp] [dict get $units sense_wn]]
    }
    dict create lines $lines sense $sense output $output
}

# the bitline that reaches the sense inverter's switching point last: the
# cell nfet in series with the mux discharges the bitline, the column line
# and the sense node from vdd at 3/4 vdd over the pair's summed switching
# resistance. the keeper (0.42/1) is left out.
proc rom_access::bitline {array column nodes units} {
    set nets [indexed_nets $array {^bl\[(\d+)\]$}]
    if {[llength $nets] == 0} {
        error "rom_array has no bitline bl\[j\]"
    }
    set sense [dict get $nodes sense]
    set swing [expr {[dict get $units supply] - [dict get $units vswitch]}]
    set worst {}
    foreach net $nets {
        set cells [lmap path [paths $array nfet $net vss] {
            if {[llength $path] != 1 || ![regexp {^wl\[\d+\]$} [lindex $path 0 0]]} {
                continue
            }
            set path
        }]
        if {[llength $cells] == 0} {
            continue
        }
        regexp {\[(\d+)\]} $net -> index
        set line bl[expr {$index % 2}]
        set cell [slowest $units nfet $cells rom_array]
        set ohm [expr {[lindex $cell 0] + [path_ohm $units nfet [dict get $nodes lines $line] rom_column]}]
        set current [expr {0.75 * [dict get $units supply] / $ohm}]
        set femto [expr {[load $array $units $net] + [load $column $units $line] + [load $column $units $sense]}]
        set stage [dict create name "bitline $net through $line to $sense" ohm $ohm load $femto \
                       delay [expr {$femto * 1e-15 * $swing / $current * 1e9}] swing $swing current $current]
        if {$worst eq "" || [dict get $stage delay] > [dict get $worst delay]} {
            set worst $stage
        }
    }
    if {$worst eq ""} {
        error "rom_array: no cell nfet pulls a bitline down"
    }
    return $worst
}

# the sense inverter's pull-up, and the latch's forward pull-down from q
# through the gate on the inverter's output into q and the bench's load
proc rom_access::sense_and_latch {column nodes units} {
    variable output_load
    set output [dict get $nodes output]
    set rise [slowest $units pfet [through [paths $column pfet $output vdd] [dict get $nodes sense]] rom_column]
    set inverter [load $column $units $output]
    set fall [slowest $units nfet [through [paths $column nfet q vss] $output] rom_column]
    if {$fall eq ""} {
        error "rom_column: no nfet path from q to vss through a gate on $output"
    }
    set latch [expr {[load $column $units q] + $output_load}]
    list [dict create name "sense inverter into $output" ohm [lindex $rise 0] load $inverter \
              delay [delay [lindex $rise 0] $inverter]] \
        [dict create name "output latch into q" ohm [lindex $fall 0] load $latch \
             delay [delay [lindex $fall 0] $latch] devices [llength [lindex $fall 1]]]
}

# the stages of the access path in order, from clk to a falling q
proc rom_access::stages {array column decoder clkbuf units} {
    set bitlines [llength [indexed_nets $array {^bl\[(\d+)\]$}]]
    if {$bitlines == 0 || $bitlines % 2} {
        error "rom_array has $bitlines bitlines, expected two for each column"
    }
    set nodes [column_nodes $column $units]
    list {*}[clock $clkbuf $decoder $array $column [expr {$bitlines / 2}] $units] \
        {*}[row $array $decoder $units] [bitline $array $column $nodes $units] \
        {*}[sense_and_latch $column $nodes $units]
}

# hand estimate in ns and its stages as report lines
proc rom_access::estimate {array column decoder clkbuf units} {
    set stages [stages $array $column $decoder $clkbuf $units]
    set lines {}
    set total 0.0
    foreach stage $stages {
        set line [format "%-40s R_eq %7.0f ohm  C %7.3f fF  %.4f ns" [dict get $stage name] \
                      [dict get $stage ohm] [dict get $stage load] [dict get $stage delay]]
        if {[dict exists $stage swing]} {
            append line [format "  (%.3f V at %.1f uA)" [dict get $stage swing] [expr {[dict get $stage current] * 1e6}]]
        }
        lappend lines $line
        set total [expr {$total + [dict get $stage delay]}]
    }
    lappend lines [format "%-40s %44.4f ns" total $total]
    list $total $lines
}

# 1 where the bench lies outside a factor of 2 of the estimate, either way
proc rom_access::miss {access estimate} {
    variable factor
    set ratio [expr {double($access) / $estimate}]
    expr {$ratio > $factor || $ratio < 1.0 / $factor}
}

proc rom_access::main {argv} {
    variable root
    variable usage
    variable factor
    variable cells
    set options [ratio::options $argv {corner ss log "" access "" array "" column "" decoder "" clkbuf "" devices ""} $usage]
    set corner [dict get $options corner]
    if {$corner ni {tt ss ff}} {
        error "unknown corner \"$corner\", expected tt, ss or ff\n$usage"
    }
    lassign [dict get $sweep::corners $corner] - - temp vdd
    set log [dict get $options log]
    set access [dict get $options access]
    if {$log ne "" && $access ne ""} {
        error "give -log or -access, not both\n$usage"
    }
    if {$log eq "" && $access eq ""} {
        set log [file join $root build signoff rom.sim.read spec read $corner run.log]
    }
    set paths {}
    foreach cell $cells {
        set path [dict get $options $cell]
        if {$path eq ""} {
            set path [file join $root build extracted rom_$cell.spice]
        }
        dict set paths $cell $path
    }
    set devices_log [dict get $options devices]
    if {$devices_log eq ""} {
        set devices_log [file join $root build sweep rom_devices $corner devices.log]
        set text [sweep::run [file join $root design rom_devices.sp] $corner]
        set channel [open $devices_log w]
        puts $channel $text
        close $channel
    }

    set access [read_access $log $access $temp]
    set units [read_devices $devices_log $temp $vdd]
    set netlists {}
    dict for {cell path} $paths {
        dict set netlists $cell [read_netlist $path rom_$cell]
    }
    lassign [estimate {*}[lmap cell {array column decoder clkbuf} {dict get $netlists $cell}] $units] \
        estimate lines
    puts "rom access at $corner: [expr {$log eq "" ? "access given" : $log}]"
    dict for {cell path} $paths {
        puts "  rom_$cell: $path"
    }
    puts [format "R_eq of 0.84/0.15: nfet %.0f ohm, pfet %.0f ohm; sense inverter switches at %.3f V" \
              [unit_ohm $units nfet] [unit_ohm $units pfet] [dict get $units vswitch]]
    puts [join $lines \n]
    puts [format "bench %.4f ns, hand estimate %.4f ns, ratio %.3f" $access $estimate [expr {$access / $estimate}]]
    if {[miss $access $estimate]} {
        error "the read bench is outside a factor of $factor of the hand estimate"
    }
    puts "read bench agrees with the hand estimate within a factor of $factor at $corner"
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch {rom_access::main $::argv} message]} {
        puts stderr "rom_access: $message"
        exit 1
    }
}
