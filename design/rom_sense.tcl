# runs design/rom_sense.sp on the rom column's schematic at tt and ss and
# prints the clk to q delays of a stored 0 and a stored 1, with every miss

source [file join [file dirname [file normalize [info script]]] device.tcl]

namespace eval rom_sense {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable figures {supply first_sense first_q zero_delay zero_q zero_hold one_delay one_q one_hold}
    variable schematic netlist/rom_column.spice
    # a settled node lies within 10 % of vdd from its rail
    variable margin 0.1
    variable usage "usage: tclsh design/rom_sense.tcl ?-work FOLDER?"
}

# one value for each figure from an ngspice log; meas lines may carry
# their trig, targ, at or from and to times after the value
proc rom_sense::parse {text what} {
    variable figures
    set values {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)(\s+[a-z]+=\s*\S+)*\s*$} $line -> key value]} {
            continue
        }
        if {$key ni $figures} {
            continue
        }
        if {[dict exists $values $key]} {
            error "$what: $key is printed twice"
        }
        dict set values $key [ratio::number $value "$what: $key"]
    }
    foreach key $figures {
        if {![dict exists $values $key]} {
            error "$what: no $key"
        }
    }
    return $values
}

# the misses of one run against the corner's vdd, none when the column
# reads 1, 0, 1 and holds each value
proc rom_sense::misses {values vdd} {
    variable margin
    dict with values {}
    set high [expr {(1.0 - $margin) * $vdd}]
    set low [expr {$margin * $vdd}]
    set result {}
    if {abs($supply - $vdd) > 1e-3} {
        lappend result [format "the supply is %.3f V, not %.3f V" $supply $vdd]
    }
    foreach {name value bound sense text} [list \
        first_sense $first_sense $high above "sense of an unprogrammed bitline through the high phase" \
        first_q $first_q $high above "q after reading a 1" \
        zero_q $zero_q $low below "q after reading a 0" \
        zero_hold $zero_hold $low below "q through the low phase after a 0" \
        one_q $one_q $high above "q after reading a 1 again" \
        one_hold $one_hold $high above "q through the low phase after a 1"] {
        if {($sense eq "above" && $value < $bound) || ($sense eq "below" && $value > $bound)} {
            lappend result [format "%s: %s is %.3f V, not %s %.3f V" $name $text $value $sense $bound]
        }
    }
    foreach name {zero_delay one_delay} {
        if {[dict get $values $name] <= 0} {
            lappend result "$name is not positive"
        }
    }
    return $result
}

# the deck at a corner on the given netlist; returns its figures
proc rom_sense::run {corner work {netlist ""}} {
    variable root
    variable schematic
    set body [ratio::read_text [file join $root design rom_sense.sp] "deck"]
    if {$netlist ne ""} {
        set include ".include $schematic"
        if {[string first $include $body] < 0} {
            error "the deck does not include $schematic"
        }
        set body [string map [list $include ".include $netlist"] $body]
    }
    return [parse [device::simulate $body $corner $work] "ngspice at $corner"]
}

proc rom_sense::vdd {corner} {
    return [lindex [dict get $device::corners $corner] 2]
}

proc rom_sense::main {argv} {
    variable root
    variable usage
    set options [ratio::options $argv [dict create work [file join $root build rom_sense]] $usage]
    set lines {}
    set failed 0
    foreach corner {tt ss} {
        set values [run $corner [dict get $options work]]
        lappend lines [format "%s clk to q: stored 0 %.3f ns, stored 1 %.3f ns" $corner \
                           [expr {[dict get $values zero_delay] * 1e9}] [expr {[dict get $values one_delay] * 1e9}]]
        foreach miss [misses $values [vdd $corner]] {
            lappend lines "$corner miss: $miss"
            set failed 1
        }
    }
    return [list $failed [join $lines \n]]
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    cd $rom_sense::root
    if {[catch {rom_sense::main $::argv} result]} {
        puts stderr "rom_sense: $result"
        exit 1
    }
    lassign $result failed output
    puts $output
    exit $failed
}
