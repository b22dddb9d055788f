package require math::special
source [file join [file dirname [file dirname [file normalize [info script]]]] design ratio.tcl]

namespace eval majority {
    variable sigmas 3.0
    variable largest 999
    variable tolerance 1e-9
}

# gaussian tail
proc majority::tail {x} {
    expr {0.5 * [math::special::erfc [expr {$x / sqrt(2.0)}]]}
}

proc majority::strobes {count} {
    variable largest
    set count [ratio::integer $count "K"]
    if {$count < 1 || $count > $largest} {
        error "K = $count is outside 1 to $largest"
    }
    if {$count % 2 == 0} {
        error "K = $count is even, so a majority can tie"
    }
    return $count
}

# chance that at least (K+1)/2 of K strobes err, each with chance p
proc majority::error_rate {count p} {
    set count [strobes $count]
    set rate 0.0
    for {set m [expr {($count + 1) / 2}]} {$m <= $count} {incr m} {
        set ways 0.0
        for {set k 1} {$k <= $m} {incr k} {
            set ways [expr {$ways + log($count - $m + $k) - log($k)}]
        }
        set rate [expr {$rate + exp($ways) * $p ** $m * (1.0 - $p) ** ($count - $m)}]
    }
    return $rate
}

# input in strobe sigmas at which the majority errs as rarely as one strobe
# at three sigma; the error rate falls with the input over [0, 3]
proc majority::input_sigma {count} {
    variable sigmas
    variable tolerance
    set count [strobes $count]
    set target [tail $sigmas]
    set low 0.0
    set high $sigmas
    while {$high - $low > $tolerance} {
        set middle [expr {($low + $high) / 2.0}]
        if {[error_rate $count [tail $middle]] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

proc majority::sigma {value what} {
    set value [ratio::number $value $what]
    if {$value < 0.0} {
        error "$what is negative: $value"
    }
    return $value
}

proc majority::three_sigma_input {frozen strobe count} {
    variable sigmas
    set frozen [sigma $frozen "frozen sigma"]
    set strobe [sigma $strobe "strobe sigma"]
    expr {hypot($sigmas * $frozen, [input_sigma $count] * $strobe)}
}

proc majority::headroom {range trim reset frozen strobe count} {
    set range [ratio::number $range "b4 range"]
    set trim [ratio::number $trim "trim residue"]
    set reset [ratio::number $reset "reset residue"]
    expr {$range - abs($trim) - abs($reset) - [three_sigma_input $frozen $strobe $count]}
}
