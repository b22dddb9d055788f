package require math::fourier
package require math::statistics
source [file join [file dirname [file dirname [file normalize [info script]]]] design ratio.tcl]

namespace eval metrics {
    variable ramp_points 65536
    variable samples 4096
    variable cycles 401
    variable period 1e-9
    variable usage "usage: tclsh calib/metrics.tcl RAMP SINE"
}

# columns of a wrdata file by their header names
proc metrics::read_columns {path names} {
    set lines [split [string trim [ratio::read_text $path "loop output"]] \n]
    if {[llength $lines] < 2} {
        error "$path: no header and data"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set indices {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$path: no column $name in \"[lindex $lines 0]\""
        }
        lappend indices $index
    }

    set columns [lrepeat [llength $names] {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $header]} {
            error "$path line $number: expected [llength $header] values: \"$line\""
        }
        foreach value $words {
            if {![string is double -strict $value]} {
                error "$path line $number: not a number: \"$value\""
            }
        }
        set column 0
        foreach index $indices {
            lset columns $column end+1 [lindex $words $index]
            incr column
        }
    }
    return $columns
}

proc metrics::check_codes {codes what} {
    set index 0
    foreach code $codes {
        if {abs($code - round($code)) > 1e-9 || $code < 0 || $code > 255} {
            error "$what: code $index is not an integer in 0 to 255: $code"
        }
        incr index
    }
    lmap code $codes {expr {int(round($code))}}
}

# inputs and codes of the ramp
proc metrics::read_ramp {path} {
    variable ramp_points
    lassign [read_columns $path {v(ramp_in) v(ramp_code)}] inputs codes
    if {[llength $codes] != $ramp_points} {
        error "$path: $ramp_points ramp points expected, found [llength $codes]"
    }
    list $inputs [check_codes $codes "$path"]
}

# codes at the sample times (k + 1) * period, each found once; the noise source
# holds zero until half a period, so the samples start at one period
proc metrics::read_sine {path} {
    variable samples
    variable period
    lassign [read_columns $path {time v(sine_code)}] times codes
    set found [dict create]
    foreach time $times code $codes {
        set k [expr {round($time / $period) - 1}]
        if {$k >= 0 && $k < $samples && abs($time - ($k + 1) * $period) <= 1e-6 * $period} {
            if {[dict exists $found $k]} {
                error "$path: sample $k found twice"
            }
            dict set found $k $code
        }
    }
    set result {}
    for {set k 0} {$k < $samples} {incr k} {
        if {![dict exists $found $k]} {
            error "$path: no point at sample $k ([expr {($k + 1) * $period}] s)"
        }
        lappend result [dict get $found $k]
    }
    check_codes $result "$path"
}

# deviation from the least-squares line through every ramp point
proc metrics::inl {inputs codes} {
    if {[llength $inputs] != [llength $codes] || [llength $codes] < 3} {
        error "inl needs equal inputs and codes, at least three"
    }
    lassign [math::statistics::linear-model $inputs $codes] offset gain
    set least Inf
    set most -Inf
    foreach input $inputs code $codes {
        set error [expr {$code - ($gain * $input + $offset)}]
        set least [expr {min($least, $error)}]
        set most [expr {max($most, $error)}]
    }
    list $least $most
}

proc metrics::missing {codes} {
    set seen [lrepeat 256 0]
    foreach code $codes {
        lset seen $code 1
    }
    expr {256 - [tcl::mathop::+ {*}$seen]}
}

proc metrics::gcd {a b} {
    while {$b != 0} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# sinad over every bin but dc and the signal, then enob by equation 2.6 of the thesis
proc metrics::enob {codes cycles} {
    set count [llength $codes]
    if {$count < 8 || ($count & ($count - 1)) != 0} {
        error "enob needs a power of two of samples, got $count"
    }
    if {$cycles <= 0 || $cycles >= $count / 2 || [gcd $cycles $count] != 1} {
        error "enob needs cycles coprime to $count within 1 to [expr {$count / 2 - 1}], got $cycles"
    }
    set spectrum [math::fourier::dft $codes]
    set noise 0.0
    for {set bin 1} {$bin <= $count / 2} {incr bin} {
        lassign [lindex $spectrum $bin] re im
        set power [expr {$re * $re + $im * $im}]
        if {$bin == $cycles} {
            set signal [expr {2.0 * $power}]
        } elseif {$bin == $count / 2} {
            set noise [expr {$noise + $power}]
        } else {
            set noise [expr {$noise + 2.0 * $power}]
        }
    }
    if {$signal <= 0.0} {
        error "no signal at bin $cycles"
    }
    if {$noise <= 0.0} {
        error "no noise or distortion in the spectrum, so sinad is undefined"
    }
    set sinad [expr {10.0 * log10($signal / $noise)}]
    expr {($sinad - 1.76) / 6.02}
}

# limits of the calib figures from the specification's limits file
proc metrics::limits {path} {
    set text [ratio::read_text $path "limits file"]
    set limits {}
    foreach block [lrange [regexp -all -inline -indices {\[\[spec\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text [expr {$start + 1}] end]
        set end [string first {[[} $rest]
        if {$end >= 0} {
            set rest [string range $rest 0 [expr {$end - 1}]]
        }
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $rest -> name]
                || ![regexp -line {^figure\s*=\s*"calib\.([^"]+)"} $rest -> figure]} {
            continue
        }
        foreach bound {min max} {
            if {[regexp -line "^$bound\\s*=\\s*(\\S+)" $rest -> value]} {
                if {![string is double -strict $value]} {
                    error "$path: $name: $bound is not a number: \"$value\""
                }
                dict lappend limits $name [list $figure $bound $value]
            }
        }
    }
    return $limits
}

# rows whose figure lies outside a bound; rows of figures not given are left out
proc metrics::misses {figures limits} {
    set rows {}
    dict for {name bounds} $limits {
        foreach limit $bounds {
            lassign $limit figure bound value
            if {![dict exists $figures $figure]} {
                continue
            }
            set figure [dict get $figures $figure]
            if {![string is double -strict $figure]
                    || ($bound eq "min" && $figure < $value) || ($bound eq "max" && $figure > $value)} {
                lappend rows $name
            }
        }
    }
    lsort -unique $rows
}

proc metrics::run {ramp sine} {
    variable cycles
    lassign [read_ramp $ramp] inputs codes
    lassign [inl $inputs $codes] least most
    set missing [missing $codes]
    set bits [enob [read_sine $sine] $cycles]
    return [list inl_max_lsb [format %.6f $most] inl_min_lsb [format %.6f $least] \
                missing_codes $missing enob_bits [format %.6f $bits]]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} {
        puts stderr $metrics::usage
        exit 2
    }
    if {[catch {metrics::run {*}$argv} figures]} {
        puts stderr "metrics: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts "$name = $value"
    }
}
