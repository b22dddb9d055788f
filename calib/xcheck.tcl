source [file join [file dirname [file dirname [file normalize [info script]]]] design ratio.tcl]

namespace eval xcheck {
    variable count 11
    variable lsbs 5
    variable full_scale 255
    variable scaled_from 2
    variable ratio_limit 0.5
    variable weight_limit 0.2
}

proc xcheck::weights {values what} {
    variable count
    if {[llength $values] != $count} {
        error "$what: [llength $values] weights, expected $count"
    }
    set bit 0
    lmap value $values {
        set value [ratio::number $value "$what, bit $bit"]
        if {$value <= 0.0} {
            error "$what, bit $bit: $value is not positive"
        }
        incr bit
        set value
    }
}

# signed error in percent of r against the mean of w1/w0 to w4/w3
proc xcheck::ratio_error {r analog} {
    variable lsbs
    set r [ratio::number $r "r"]
    set analog [weights $analog "analog weights"]
    set ratios [ratio::ratios [lrange $analog 0 $lsbs-1]]
    set mean [expr {[tcl::mathop::+ {*}$ratios] / [llength $ratios]}]
    expr {100.0 * ($r / $mean - 1.0)}
}

proc xcheck::ratio_miss {percent} {
    variable ratio_limit
    expr {abs([ratio::number $percent "ratio error"]) > $ratio_limit}
}

# equation 5.29 on the analog weights
proc xcheck::analog_lsb {analog} {
    variable full_scale
    variable scaled_from
    set analog [weights $analog "analog weights"]
    set scale [expr {$full_scale / [tcl::mathop::+ {*}[lrange $analog $scaled_from end]]}]
    lmap value $analog {expr {$scale * $value}}
}

# largest difference in LSB and its bit; the lower bit wins a tie
proc xcheck::weight_error {digital analog} {
    set digital [weights $digital "digital weights"]
    set analog [weights $analog "analog weights"]
    set worst -1.0
    set where 0
    set bit 0
    foreach one $digital two $analog {
        set difference [expr {abs($one - $two)}]
        if {$difference > $worst} {
            set worst $difference
            set where $bit
        }
        incr bit
    }
    list $worst $where
}

proc xcheck::weight_miss {difference} {
    variable weight_limit
    expr {[ratio::number $difference "weight error"] > $weight_limit}
}
