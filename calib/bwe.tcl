source [file join [file dirname [file dirname [file normalize [info script]]]] design ratio.tcl]

namespace eval bwe {
    variable lsbs 5
    variable bits {4 5 6 7 8 9 10}
    variable directions {down up}
    variable low 1.5
    variable high 2.0
    variable tolerance 1e-9
    variable directions_limit 2.0
    variable full_scale 255
    variable scaled_from 2
    variable result_tolerance 1e-6
    variable usage "usage: tclsh calib/bwe.tcl DECISIONS OUT"
}

# decision file

proc bwe::read_decisions {path} {
    variable bits
    variable directions
    set decisions [dict create]
    foreach {number line} [ratio::data_lines $path "decision file"] {
        set values [lassign [regexp -all -inline {\S+} $line] bit direction]
        if {$bit ni $bits} {
            error "$path line $number: bit \"$bit\" is not one of [join $bits {, }]"
        }
        set where "$path line $number, bit $bit"
        if {$direction ni $directions} {
            error "$where: direction \"$direction\" is neither down nor up"
        }
        if {[dict exists $decisions $bit $direction]} {
            error "$where $direction: repeats line [dict get $decisions $bit $direction line]"
        }
        if {[llength $values] != $bit} {
            error "$where $direction: [llength $values] values, expected $bit"
        }
        set j $bit
        set checked {}
        foreach value $values {
            incr j -1
            set value [ratio::number $value "$where $direction: a($bit,$j)"]
            if {$value < 0.0 || $value > 1.0} {
                error "$where $direction: a($bit,$j) = $value is outside \[0, 1\]"
            }
            lappend checked $value
        }
        dict set decisions $bit $direction [dict create line $number values $checked]
    }
    set last [llength [split [string trimright [ratio::read_text $path "decision file"] \n] \n]]
    foreach bit $bits {
        foreach direction $directions {
            if {![dict exists $decisions $bit $direction]} {
                error "$path ends at line $last without bit $bit $direction"
            }
        }
    }
    return $decisions
}

# engine

proc bwe::where {decisions bit direction} {
    if {[dict exists $decisions $bit $direction line]} {
        return "line [dict get $decisions $bit $direction line], bit $bit $direction"
    }
    return "bit $bit $direction"
}

proc bwe::check {decisions} {
    variable bits
    variable directions
    foreach bit $bits {
        foreach direction $directions {
            if {![dict exists $decisions $bit $direction values]} {
                error "no decisions for bit $bit $direction"
            }
            set where [where $decisions $bit $direction]
            set values [dict get $decisions $bit $direction values]
            if {[llength $values] != $bit} {
                error "$where: [llength $values] values, expected $bit"
            }
            foreach value $values {
                set value [ratio::number $value "$where: a value"]
                if {$value < 0.0 || $value > 1.0} {
                    error "$where: $value is outside \[0, 1\]"
                }
            }
        }
    }
}

# a 1 counts toward w_i in either direction, so all ones or all zeros is a
# measurement that ran out of range
proc bwe::saturation {decisions} {
    variable bits
    variable directions
    foreach bit $bits {
        foreach direction $directions {
            set values [dict get $decisions $bit $direction values]
            set ones [llength [lsearch -all -exact -real $values 1.0]]
            set zeros [llength [lsearch -all -exact -real $values 0.0]]
            if {$ones == $bit} {
                error "[where $decisions $bit $direction]: every lower bit counts, the direction is saturated"
            }
            if {$zeros == $bit} {
                error "[where $decisions $bit $direction]: no lower bit counts, the direction is saturated"
            }
        }
    }
}

# r^(L-1) = 1/2 + sum of a(L-1,j) r^j, coefficients most significant first;
# the interval is open at 1.5 and closed at 2, so a root at 2 is returned
proc bwe::root {coefficients} {
    variable lsbs
    variable low
    variable high
    variable tolerance
    if {[llength $coefficients] != $lsbs - 1} {
        error "[llength $coefficients] coefficients, expected [expr {$lsbs - 1}]"
    }
    set coefficients [lreverse [lmap value $coefficients {ratio::number $value "coefficient"}]]
    set excess [list apply {{coefficients r} {
        set sum 0.5
        set power 1.0
        foreach value $coefficients {
            set sum [expr {$sum + $value * $power}]
            set power [expr {$power * $r}]
        }
        expr {$power - $sum}
    }} $coefficients]
    set at_low [{*}$excess $low]
    set at_high [{*}$excess $high]
    if {$at_low >= 0.0 || $at_high < 0.0} {
        error [format "no root of r^%d = 1/2 + sum a(%d,j) r^j in (%g, %g\]: the difference is %.6g at %g and %.6g at %g" \
                   [expr {$lsbs - 1}] [expr {$lsbs - 1}] $low $high $at_low $low $at_high $high]
    }

    # the bracket keeps the excess negative at below and not negative at above
    set below $low
    set above $high
    while {$above - $below > $tolerance} {
        set middle [expr {($below + $above) / 2.0}]
        if {[{*}$excess $middle] < 0.0} {
            set below $middle
        } else {
            set above $middle
        }
    }
    return $above
}

proc bwe::solve {decisions} {
    variable lsbs
    variable bits
    variable directions
    variable directions_limit
    variable full_scale
    variable scaled_from
    check $decisions
    saturation $decisions

    foreach bit $bits {
        set down [dict get $decisions $bit down values]
        set up [dict get $decisions $bit up values]
        dict set mean $bit [lmap one $down two $up {expr {($one + $two) / 2.0}}]
    }

    # ratio of the lsbs
    set top [expr {$lsbs - 1}]
    if {[catch {root [dict get $mean $top]} r]} {
        error "[where $decisions $top down] and [where $decisions $top up]: $r"
    }
    set omega {}
    for {set j 0} {$j < $lsbs} {incr j} {
        lappend omega [expr {$r ** $j}]
    }

    # upper bits, equation 5.24 with w0/2
    foreach bit [lrange $bits 1 end] {
        set sum 0.5
        foreach value [lreverse [dict get $mean $bit]] weight $omega {
            set sum [expr {$sum + $value * $weight}]
        }
        lappend omega $sum
    }

    # both directions against the solved weights
    set sums [dict create]
    foreach bit $bits {
        foreach direction $directions {
            set sum 0.0
            foreach value [lreverse [dict get $decisions $bit $direction values]] weight [lrange $omega 0 $bit-1] {
                set sum [expr {$sum + $value * $weight}]
            }
            dict set sums $bit $direction $sum
        }
        set difference [expr {[dict get $sums $bit down] - [dict get $sums $bit up]}]
        if {abs($difference) > $directions_limit} {
            error [format "%s and %s: the directions differ by %.6f w0 (down %.6f, up %.6f), more than %g w0" \
                       [where $decisions $bit down] [where $decisions $bit up] $difference \
                       [dict get $sums $bit down] [dict get $sums $bit up] $directions_limit]
        }
    }

    # equation 5.29 over b2 to b10
    set scale [expr {$full_scale / [tcl::mathop::+ {*}[lrange $omega $scaled_from end]]}]
    set lsb [lmap weight $omega {expr {$scale * $weight}}]
    return [dict create r $r omega $omega lsb $lsb sums $sums]
}

# result file

proc bwe::write {path result {decisions ""}} {
    set from [expr {$decisions eq "" ? "the decision file" : $decisions}]
    set channel [open $path w]
    puts $channel "# written by calib/bwe.tcl from $from"
    puts $channel "# r, then bit, relative weight (w0 = 1) and weight in LSB (bits 2 to 10 sum to 255)"
    puts $channel [format "r %.9f" [dict get $result r]]
    set bit 0
    foreach weight [dict get $result omega] value [dict get $result lsb] {
        puts $channel [format "%d %.9f %.9f" $bit $weight $value]
        incr bit
    }
    close $channel
}

proc bwe::read_result {path} {
    variable lsbs
    variable bits
    variable low
    variable high
    variable full_scale
    variable scaled_from
    variable result_tolerance
    set count [expr {[lindex $bits end] + 1}]
    set r ""
    set omega {}
    set lsb {}
    set number 0
    foreach {number line} [ratio::data_lines $path "weight file"] {
        set fields [regexp -all -inline {\S+} $line]
        if {$r eq ""} {
            if {[llength $fields] != 2 || [lindex $fields 0] ne "r"} {
                error "$path line $number: expected \"r VALUE\", got \"$line\""
            }
            set r [ratio::number [lindex $fields 1] "$path line $number: r"]
            if {$r <= $low || $r > $high} {
                error "$path line $number: r = $r is outside ($low, $high\]"
            }
            continue
        }
        set bit [llength $omega]
        if {$bit == $count} {
            error "$path line $number: a line after bit [expr {$count - 1}]"
        }
        if {[llength $fields] != 3 || [lindex $fields 0] ne $bit} {
            error "$path line $number: expected \"$bit RELATIVE LSB\", got \"$line\""
        }
        foreach value [lrange $fields 1 2] name {relative lsb} list {omega lsb} {
            set value [ratio::number $value "$path line $number, bit $bit: $name weight"]
            if {$value <= 0.0} {
                error "$path line $number, bit $bit: $name weight $value is not positive"
            }
            lappend $list $value
        }
    }
    if {$r eq ""} {
        error "$path has no r"
    }
    if {[llength $omega] != $count} {
        error "$path ends at line $number without bit [llength $omega]"
    }

    # the rows must agree with r and with the scaling
    for {set j 0} {$j < $lsbs} {incr j} {
        set expected [expr {$r ** $j}]
        if {abs([lindex $omega $j] / $expected - 1.0) > $result_tolerance} {
            error "$path, bit $j: relative weight [lindex $omega $j] is not r^$j = $expected"
        }
    }
    set scale [expr {$full_scale / [tcl::mathop::+ {*}[lrange $omega $scaled_from end]]}]
    set bit 0
    foreach weight $omega value $lsb {
        if {abs($value / ($scale * $weight) - 1.0) > $result_tolerance} {
            error "$path, bit $bit: $value LSB is not $weight scaled so that bits $scaled_from to [expr {$count - 1}] sum to $full_scale"
        }
        incr bit
    }
    return [dict create r $r omega $omega lsb $lsb]
}

# command line

proc bwe::main {argv} {
    variable usage
    if {[llength $argv] != 2} {
        error $usage
    }
    lassign $argv decisions out
    set result [solve [read_decisions $decisions]]
    write $out $result $decisions
    puts [format "r %.9f" [dict get $result r]]
    puts "bit relative lsb"
    set bit 0
    foreach weight [dict get $result omega] value [dict get $result lsb] {
        puts [format "%d %.9f %.6f" $bit $weight $value]
        incr bit
    }
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch {bwe::main $::argv} message]} {
        puts stderr "bwe: $message"
        exit 1
    }
}
