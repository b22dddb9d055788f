source [file join [file dirname [file dirname [file normalize [info script]]]] design ratio.tcl]

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable usage "usage: tclsh doc/datasheet.tcl ?-root DIR? ?-out FILE?"

    # cell and the readme section that holds its port table
    variable blocks {
        cxdac {DAC block}
        strongarm Comparator
        rom16x12 {Weight ROM}
    }

    # configuration and its title
    variable configurations {
        cxdac {DAC and comparator}
        rom {Weight ROM}
    }

    # what a reader of a configuration's rows must know
    variable notes {
        cxdac {
            "The rows of INL, missing codes and ENOB after calibration come from the `calib` bench,"
            "whose calibration decisions are taken by its control script"
            "against the strongarm's threshold on the DAC with the bits low."
            "With the strongarm deciding every strobe, the calibration fails at tt, ss and ff,"
            "at ff 125 C 1.98 V, at ff with high passives and on mismatch samples,"
            "because the engine stops on its direction check at b8 to b10."
            "The strongarm's threshold on the DAC rises when b9 or b10 is high,"
            "so the down and up measurements of these bits are decided against different thresholds."
            "These rows stand open in `signoff/pending`."
        }
    }

    variable columns {Row Limit Worst Unit Where Least Greatest Status}
    variable statuses {met missed {not measured}}
}

proc datasheet::relative {root path} {
    set prefix [file normalize $root]/
    set path [file normalize $path]
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

proc datasheet::inputs {} {
    variable blocks
    variable configurations
    set paths [list README.md]
    foreach {cell -} $blocks {
        lappend paths netlist/$cell.spice
    }
    foreach {name -} $configurations {
        lappend paths signoff/$name.limits.toml
    }
    foreach {name -} $configurations {
        lappend paths doc/results/$name.md
    }
    return $paths
}

# ports of one .subckt line with its continuations, parameters left out
proc datasheet::subckt_ports {path cell} {
    set ports {}
    set inside 0
    foreach line [split [ratio::read_text $path "datasheet input"] \n] {
        if {$inside} {
            if {[regexp {^\+(.*)$} $line -> rest]} {
                lappend ports {*}$rest
                continue
            }
            break
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)(.*)$} $line -> name rest] && $name eq $cell} {
            set inside 1
            lappend ports {*}$rest
        }
    }
    if {!$inside} {
        error "$path: no .subckt $cell"
    }
    set result {}
    foreach port $ports {
        if {[string first = $port] < 0} {
            lappend result $port
        }
    }
    if {[llength $result] == 0} {
        error "$path: .subckt $cell has no ports"
    }
    return $result
}

# cells of a markdown table row, or an error naming the line
proc datasheet::cells {line where} {
    set line [string trim $line]
    if {[string index $line 0] ne "|" || [string index $line end] ne "|"} {
        error "$where: not a table row: \"$line\""
    }
    lmap cell [split [string range $line 1 end-1] |] {string trim $cell}
}

# "`b[10:0]`" or "`vdd`, `vss`" as the single ports they name
proc datasheet::expand {names where} {
    set result {}
    foreach name [split $names ,] {
        set name [string trim $name]
        if {![regexp {^`([^`]+)`$} $name -> name]} {
            error "$where: port \"$name\" is not in backquotes"
        }
        if {[regexp {^(\w+)\[(\d+):(\d+)\]$} $name -> base high low]} {
            set step [expr {$high >= $low ? -1 : 1}]
            for {set index $high} {$index != $low + $step} {incr index $step} {
                lappend result "$base\[$index\]"
            }
        } else {
            lappend result $name
        }
    }
    return $result
}

# rows {ports direction function} of the port table in a readme section
proc datasheet::readme_ports {path section} {
    set lines [split [ratio::read_text $path "datasheet input"] \n]
    set start [lsearch -exact $lines "## $section"]
    if {$start < 0} {
        error "$path: no section \"$section\""
    }
    set rows {}
    set found 0
    set line_number $start
    foreach line [lrange $lines $start+1 end] {
        incr line_number
        if {[string match "## *" $line]} {
            break
        }
        set where "$path:[expr {$line_number + 1}]"
        if {!$found} {
            if {[string match "|*" $line] && [cells $line $where] eq {port direction function}} {
                set found 1
            }
            continue
        }
        if {![string match "|*" $line]} {
            break
        }
        set row [cells $line $where]
        if {[llength $row] != 3} {
            error "$where: [llength $row] cells, expected 3"
        }
        if {[regexp {^-+$} [lindex $row 0]]} {
            continue
        }
        lassign $row names direction function
        lappend rows [list [expand $names $where] $direction $function]
    }
    if {!$found} {
        error "$path: section \"$section\" has no port table"
    }
    if {[llength $rows] == 0} {
        error "$path: the port table of \"$section\" is empty"
    }
    return $rows
}

# ports of a table row in netlist order, a bus of consecutive indices as base[high:low]
proc datasheet::port_names {ports} {
    set groups {}
    foreach port $ports {
        if {[regexp {^(\w+)\[(\d+)\]$} $port -> base index]} {
            dict lappend groups $base [scan $index %d]
        } else {
            dict set groups $port {}
        }
    }
    set names {}
    dict for {base indices} $groups {
        if {[llength $indices] == 0} {
            lappend names "`$base`"
            continue
        }
        set sorted [lsort -integer -unique $indices]
        set low [lindex $sorted 0]
        set high [lindex $sorted end]
        if {[llength $sorted] == [llength $indices] && $high - $low + 1 == [llength $sorted] && $high > $low} {
            lappend names "`$base\[$high:$low\]`"
        } else {
            foreach index $indices {
                lappend names "`$base\[$index\]`"
            }
        }
    }
    join $names ", "
}

# the readme's rows in the order of the netlist, every port of either exactly once
proc datasheet::ports {root cell section} {
    set netlist [file join $root netlist $cell.spice]
    set readme [file join $root README.md]
    set ports [subckt_ports $netlist $cell]
    set rows [readme_ports $readme $section]
    set owner {}
    set index 0
    foreach row $rows {
        foreach port [lindex $row 0] {
            if {[dict exists $owner $port]} {
                error "$readme: port $port of $cell is given twice"
            }
            if {$port ni $ports} {
                error "$readme: port $port is not a port of $cell in [relative $root $netlist]"
            }
            dict set owner $port $index
        }
        incr index
    }
    set order {}
    foreach port $ports {
        if {![dict exists $owner $port]} {
            error "$readme: port $port of $cell in [relative $root $netlist] is not in the table of \"$section\""
        }
        set row [dict get $owner $port]
        if {$row ni $order} {
            lappend order $row
        }
    }
    set result {}
    foreach row $order {
        lassign [lindex $rows $row] names direction function
        set names [lmap port $ports {expr {$port in $names ? $port : [continue]}}]
        lappend result [list [port_names $names] $direction $function]
    }
    return $result
}

# [[corner]] tables of a limits file as a list of dicts
proc datasheet::corners {path} {
    set result {}
    set corner {}
    set inside 0
    set line_number 0
    foreach line [split [ratio::read_text $path "datasheet input"] \n] {
        incr line_number
        set line [string trim [regsub {\s#.*$|^#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend result $corner
            }
            set inside [expr {$line eq {[[corner]]}}]
            set corner {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$line_number: expected \"key = value\", got \"$line\""
        }
        regexp {^"(.*)"$} $value -> value
        dict set corner $key $value
    }
    if {$inside} {
        lappend result $corner
    }
    if {[llength $result] == 0} {
        error "$path: no \[\[corner\]\]"
    }
    foreach corner $result {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "$path: corner [dict get $corner name]: $key is not a number"
            }
        }
    }
    return $result
}

# first line, then sign-off's table: header, rule and rows of eight cells
proc datasheet::results {path name} {
    variable columns
    variable statuses
    set lines [split [string trimright [ratio::read_text $path "datasheet input"] \n] \n]
    set run [lindex $lines 0]
    if {![string match "signoff run signoff/$name.toml *" $run]} {
        error "$path:1: expected \"signoff run signoff/$name.toml\" and the commit, got \"$run\""
    }
    set rows {}
    set line_number 1
    set header 0
    foreach line [lrange $lines 1 end] {
        incr line_number
        set where "$path:$line_number"
        if {[string trim $line] eq ""} {
            if {$header} {
                error "$where: blank line inside the table"
            }
            continue
        }
        set row [cells $line $where]
        if {[llength $row] != [llength $columns]} {
            error "$where: [llength $row] cells, expected [llength $columns]"
        }
        if {$header == 0} {
            if {$row ne $columns} {
                error "$where: expected the header \"[join $columns { | }]\""
            }
            set header 1
            continue
        }
        if {$header == 1} {
            foreach cell $row {
                if {![regexp {^:?-+:?$} $cell]} {
                    error "$where: expected the rule under the header"
                }
            }
            set header 2
            continue
        }
        set status [lindex $row end]
        regexp {^(.*) \(stretch\)$} $status -> status
        if {$status ni $statuses} {
            error "$where: unknown status \"[lindex $row end]\""
        }
        if {[lindex $row 0] eq ""} {
            error "$where: a row without its name"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "$path: no rows"
    }
    list $run $rows
}

proc datasheet::number {value} {
    if {$value == round($value)} {
        return [expr {round($value)}]
    }
    return $value
}

proc datasheet::passives {corner} {
    set parts {}
    foreach key {res cap} {
        if {[dict exists $corner $key]} {
            lappend parts "$key [dict get $corner $key]"
        }
    }
    expr {[llength $parts] ? [join $parts ", "] : "typical"}
}

proc datasheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat { --- |} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    join $lines \n
}

proc datasheet::count {rows} {
    set counts {met 0 missed 0 {not measured} 0}
    foreach row $rows {
        set status [lindex $row end]
        regexp {^(.*) \(stretch\)$} $status -> status
        dict incr counts $status
    }
    set words {}
    foreach status {met missed {not measured}} {
        set number [dict get $counts $status]
        lappend words "$number [expr {$number == 1 ? "is" : "are"}] $status"
    }
    set total [llength $rows]
    return "Of the $total rows, [join [lrange $words 0 end-1] {, }] and [lindex $words end]."
}

proc datasheet::text {root} {
    variable blocks
    variable configurations
    variable columns
    variable notes

    # corners, the same in every configuration
    set corners {}
    set first ""
    foreach {name -} $configurations {
        set path [file join $root signoff $name.limits.toml]
        set these [corners $path]
        if {$first eq ""} {
            set corners $these
            set first $path
        } elseif {$these ne $corners} {
            error "the corners of [relative $root $path] differ from those of [relative $root $first]"
        }
    }
    set supplies [lsort -real [lmap corner $corners {dict get $corner vdd}]]
    set temperatures [lsort -real [lmap corner $corners {dict get $corner temp}]]
    set nominal [lindex [lmap corner $corners {
        expr {[dict get $corner process] eq "tt" ? [dict get $corner vdd] : [continue]}}] 0]

    set ports {}
    foreach {cell section} $blocks {
        dict set ports $cell [ports $root $cell $section]
    }
    set results {}
    foreach {name -} $configurations {
        dict set results $name [results [file join $root doc results $name.md] $name]
    }

    set out {}
    lappend out "<!-- generated by doc/datasheet.tcl from [join [inputs] {, }]; do not edit -->"
    lappend out "# iwacx datasheet" ""
    lappend out [join {
        "iwacx is an 8-bit C-xC capacitive DAC for charge-redistribution SAR converters in SKY130,"
        "with a StrongARM comparator, foreground calibration by Bit Weight Estimation and a weight ROM."
        "The DAC block `cxdac` holds the C-xC ladder of eleven physical bits (b0 to b10), a bottom-plate switch and driver for each bit"
        "and a seven-bit offset trim on the replica node `rep`."
        "The comparator `strongarm` compares the ladder's top node `top` with `rep`."
        "The ROM `rom16x12` holds sixteen words of twelve bits:"
        "the nominal bit weights at tt, scaled so that b2 to b10 give 255 LSB, the ratio r of the five lowest bits,"
        "a test pattern and a checksum."
    }] ""

    lappend out "## Operating conditions" ""
    set low_supply [number [lindex $supplies 0]]
    set high_supply [number [lindex $supplies end]]
    set line "Every block runs from the single supply `vdd`"
    if {$nominal ne ""} {
        append line ", [number $nominal] V nominal,"
    }
    append line " over a range of $low_supply V to $high_supply V"
    append line " and a temperature range of [number [lindex $temperatures 0]] C to [number [lindex $temperatures end]] C."
    lappend out [join [list $line \
        "In every testbench of `cxdac`, `vref` is tied to `vdd` and `vcm` is held at half of `vdd`." \
        "Sign-off judges each row at the corners below, with the kit's passive corners."]] ""
    set rows {}
    foreach corner $corners {
        lappend rows [list [dict get $corner name] [dict get $corner process] \
            [number [dict get $corner vdd]] [number [dict get $corner temp]] [passives $corner]]
    }
    lappend out [table {corner transistors {vdd (V)} {temperature (C)} passives} $rows] ""

    lappend out "## Ports" ""
    foreach {cell section} $blocks {
        lappend out "### $section `$cell`" ""
        lappend out [table {port direction function} [dict get $ports $cell]] ""
    }

    lappend out "## Specification" ""
    lappend out [join {
        "Each table is the results table of one sign-off configuration, row for row, measured on the extracted netlists."
        "Worst is the least favourable value against the limit, and Where names the corner or sample that gave it."
        "Least and Greatest span every run of the row."
        "A stretch row is printed but gates nothing."
    }] ""
    foreach {name title} $configurations {
        lassign [dict get $results $name] run rows
        lappend out "### $title" ""
        regexp {^(signoff run \S+)\s*(.*)$} $run -> command where
        lappend out "The rows below come from `$command` $where." ""
        lappend out [table $columns $rows] ""
        lappend out [count $rows] ""
        if {[dict exists $notes $name]} {
            lappend out [join [dict get $notes $name]] ""
        }
    }
    join [lrange $out 0 end-1] \n
}

proc datasheet::main {argv} {
    variable root
    variable usage
    set options [dict create root $root out ""]
    while {[llength $argv]} {
        set argv [lassign $argv option]
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $options $name] || [llength $argv] == 0} {
            error "bad option \"$option\"\n$usage"
        }
        set argv [lassign $argv value]
        dict set options $name $value
    }
    set folder [file normalize [dict get $options root]]
    set out [dict get $options out]
    if {$out eq ""} {
        set out [file join $folder doc datasheet.md]
    }
    set text [text $folder]
    set channel [open $out w]
    puts $channel $text
    close $channel
    puts "wrote [relative $folder $out]"
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch {datasheet::main $::argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
