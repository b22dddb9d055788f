source [file join [file dirname [file dirname [file normalize [info script]]]] design ratio.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] design sweep.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] design parasitic.tcl]
source [file join [file dirname [file normalize [info script]]] settle.tcl]

namespace eval rom_access {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable factor 2.0
    variable device_figures {ron_nfet ron_pfet ron_ref cgate_nfet cgate_pfet cdrain_nfet cdrain_pfet cref}
    variable references {ron_ref 1000.0 cref 10.0}
    variable reference_tolerance 0.001
    # the devices of design/rom_devices.sp
    variable unit_width 0.84
    variable unit_length 0.15
    variable models {sky130_fd_pr__nfet_01v8 nfet sky130_fd_pr__pfet_01v8 pfet}
    variable usage "usage: tclsh check/rom_access.tcl ?-corner tt|ss|ff? ?-log FILE | -access NS? ?-array FILE?
       ?-column FILE? ?-decoder FILE? ?-devices FILE?"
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

proc rom_access::read_devices {path temp} {
    variable device_figures
    variable references
    variable reference_tolerance
    set units [settle::figures $path $device_figures $temp]
    foreach {name value} $references {
        if {abs([dict get $units $name] / $value - 1.0) > $reference_tolerance} {
            error [format "%s: the %g reference reads %g" $path $value [dict get $units $name]]
        }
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

# on-resistance in ohm of parallel devices of one type, from the unit
# device by length over width
proc rom_access::resistance {units type devices} {
    variable unit_width
    variable unit_length
    set conductance 0.0
    foreach device $devices {
        lassign $device - - - - - width length
        set conductance [expr {$conductance + $width * $unit_length / ($length * $unit_width)}]
    }
    expr {[dict get $units ron_$type] / $conductance}
}

proc rom_access::of_type {devices type} {
    lmap device $devices {
        if {[lindex $device 4] ne $type} {
            continue
        }
        set device
    }
}

# the other diffusion of a device with one on net
proc rom_access::other_side {device net} {
    lassign $device name drain - source
    expr {$drain eq $net ? $source : $drain}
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

# the largest bitline in the array: wiring, the cells with a via and the
# precharge device; a dict of net, wiring and devices in fF
proc rom_access::array_bitline {array units} {
    set nets [indexed_nets $array {^bl\[(\d+)\]$}]
    if {[llength $nets] == 0} {
        error "rom_array has no bitline bl\[j\]"
    }
    set worst {}
    foreach net $nets {
        set wiring [wiring $array $net]
        set devices [diffusions $units [on_diffusion $array $net]]
        if {$worst eq "" || $wiring + $devices > [dict get $worst wiring] + [dict get $worst devices]} {
            set worst [dict create net $net wiring $wiring devices $devices]
        }
    }
    return $worst
}

# the column below a bitline: its own piece of the bitline and the mux
# device up to the sense node, the worse of bl0 and bl1, then the sense node
# with the mux, precharge and keeper diffusions and the inverter's gates
proc rom_access::column_nodes {column units} {
    set sense ""
    set worst {}
    foreach line {bl0 bl1} select {s0 s1} {
        set mux [lmap device [of_type [on_diffusion $column $line] nfet] {
            if {[lindex $device 2] ne $select} {
                continue
            }
            set device
        }]
        if {[llength $mux] != 1} {
            error "rom_column: [llength $mux] nfets from $line with their gate on $select, expected one"
        }
        set node [other_side [lindex $mux 0] $line]
        if {$sense ne "" && $node ne $sense} {
            error "rom_column: the mux joins bl0 to $sense and bl1 to $node, expected one sense node"
        }
        set sense $node
        set wiring [wiring $column $line]
        set devices [diffusions $units [on_diffusion $column $line]]
        if {$worst eq "" || $wiring + $devices > [dict get $worst wiring] + [dict get $worst devices]} {
            set worst [dict create net $line wiring $wiring devices $devices]
        }
    }
    set inverter [of_type [on_gate $column $sense] pfet]
    if {[llength $inverter] == 0} {
        error "rom_column: no pfet with its gate on the sense node $sense"
    }
    set outputs [lsort -unique [lmap device $inverter {
        lassign $device - drain - source
        expr {$drain eq "vdd" ? $source : $drain}
    }]]
    if {[llength $outputs] != 1 || $outputs eq "vdd"} {
        error "rom_column: the pfets gated by $sense drive [join $outputs {, }], expected one net apart from vdd"
    }
    set output [lindex $outputs 0]
    dict create line $worst sense [dict create net $sense wiring [wiring $column $sense] \
        devices [expr {[diffusions $units [on_diffusion $column $sense]] + [gates $units [on_gate $column $sense]]}]] \
        inverter [dict create net $output ohm [resistance $units pfet $inverter] \
        load [expr {[wiring $column $output] + [diffusions $units [on_diffusion $column $output]] \
                    + [gates $units [on_gate $column $output]]}]]
}

# the wordline whose driver pfet and load give the largest time constant:
# wiring and cell gates in the array, wiring and the driver's diffusions in
# the decoder
proc rom_access::wordline {array decoder units} {
    set nets [indexed_nets $array {^wl\[(\d+)\]$}]
    if {[llength $nets] == 0} {
        error "rom_array has no wordline wl\[i\]"
    }
    set worst {}
    foreach net $nets {
        set drivers [of_type [on_diffusion $decoder $net] pfet]
        if {[llength $drivers] == 0} {
            error "rom_decoder: no pfet drives $net"
        }
        set ohm [resistance $units pfet $drivers]
        set load [expr {[wiring $array $net] + [gates $units [on_gate $array $net]] \
                        + [wiring $decoder $net] + [diffusions $units [on_diffusion $decoder $net]]}]
        if {$worst eq "" || $ohm * $load > [dict get $worst ohm] * [dict get $worst load]} {
            set worst [dict create net $net ohm $ohm load $load]
        }
    }
    return $worst
}

# hand estimate in ns and its parts as report lines: the bitline falls to
# half through one cell in ln 2 RC, and each gate takes ln 2 RC of its pull-up
# and load
proc rom_access::estimate {array column decoder units} {
    set bitline [array_bitline $array $units]
    set nodes [column_nodes $column $units]
    set line [dict get $nodes line]
    set sense [dict get $nodes sense]
    set inverter [dict get $nodes inverter]
    set driver [wordline $array $decoder $units]
    set cell [resistance $units nfet [list [list cell - - - nfet $rom_access::unit_width $rom_access::unit_length]]]
    set capacitance [expr {[dict get $bitline wiring] + [dict get $bitline devices] + [dict get $line wiring] \
                               + [dict get $line devices] + [dict get $sense wiring] + [dict get $sense devices]}]
    set parts [list \
        bitline [expr {log(2.0) * $cell * $capacitance * 1e-6}] \
        wordline [expr {log(2.0) * [dict get $driver ohm] * [dict get $driver load] * 1e-6}] \
        sense [expr {log(2.0) * [dict get $inverter ohm] * [dict get $inverter load] * 1e-6}]]
    set lines {}
    lappend lines [format "bitline %s: wiring %.3f fF, devices %.3f fF; column %s: wiring %.3f fF, devices %.3f fF" \
        [dict get $bitline net] [dict get $bitline wiring] [dict get $bitline devices] \
        [dict get $line net] [dict get $line wiring] [dict get $line devices]]
    lappend lines [format "sense node %s: wiring %.3f fF, devices %.3f fF" \
        [dict get $sense net] [dict get $sense wiring] [dict get $sense devices]]
    lappend lines [format "bitline: cell R_on %.1f ohm, C %.3f fF, ln 2 RC %.4f ns" \
        $cell $capacitance [dict get $parts bitline]]
    lappend lines [format "wordline driver on %s: R_on %.1f ohm, C %.3f fF, ln 2 RC %.4f ns" \
        [dict get $driver net] [dict get $driver ohm] [dict get $driver load] [dict get $parts wordline]]
    lappend lines [format "sense inverter into %s: R_on %.1f ohm, C %.3f fF, ln 2 RC %.4f ns" \
        [dict get $inverter net] [dict get $inverter ohm] [dict get $inverter load] [dict get $parts sense]]
    list [tcl::mathop::+ {*}[dict values $parts]] $lines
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
    set options [ratio::options $argv {corner ss log "" access "" array "" column "" decoder "" devices ""} $usage]
    set corner [dict get $options corner]
    if {$corner ni {tt ss ff}} {
        error "unknown corner \"$corner\", expected tt, ss or ff\n$usage"
    }
    lassign [dict get $sweep::corners $corner] - - temp
    set log [dict get $options log]
    set access [dict get $options access]
    if {$log ne "" && $access ne ""} {
        error "give -log or -access, not both\n$usage"
    }
    if {$log eq "" && $access eq ""} {
        set log [file join $root build signoff rom.sim.read spec read $corner run.log]
    }
    set paths {}
    foreach cell {array column decoder} {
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
    set units [read_devices $devices_log $temp]
    set netlists {}
    dict for {cell path} $paths {
        dict set netlists $cell [read_netlist $path rom_$cell]
    }
    lassign [estimate [dict get $netlists array] [dict get $netlists column] [dict get $netlists decoder] $units] \
        estimate lines
    puts "rom access at $corner: [expr {$log eq "" ? "access given" : $log}]"
    dict for {cell path} $paths {
        puts "  rom_$cell: $path"
    }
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
