namespace eval bwe_ladder {
    variable bits {4 5 6 7 8 9 10}
}

# w0 = 1 and each link ratio times the weight below it
proc bwe_ladder::weights {ratios} {
    set weights {1.0}
    foreach ratio $ratios {
        lappend weights [expr {[lindex $weights end] * $ratio}]
    }
    return $weights
}

proc bwe_ladder::gauss {} {
    set u [expr {1.0 - rand()}]
    expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1.0) * rand())}
}

# majority of strobes on one comparator input, 1 when top is above rep
proc bwe_ladder::strobe {input strobe count} {
    set high 0
    for {set k 0} {$k < $count} {incr k} {
        if {$input + $strobe * [gauss] > 0.0} {
            incr high
        }
    }
    expr {2 * $high > $count}
}

# top above rep is high and a positive offset lifts top: down keeps a bit on low, up drops one on high
proc bwe_ladder::measure {weights bit direction offset strobe frozen count} {
    set target [lindex $weights $bit]
    set held [expr {$offset + $frozen * [gauss]}]
    set sum 0.0
    set values {}
    for {set j [expr {$bit - 1}]} {$j >= 0} {incr j -1} {
        set weight [lindex $weights $j]
        if {$direction eq "down"} {
            set counts [expr {![strobe [expr {-$target + $sum + $weight + $held}] $strobe $count]}]
        } else {
            set counts [strobe [expr {$target - $sum - $weight + $held}] $strobe $count]
        }
        if {$counts} {
            set sum [expr {$sum + $weight}]
        }
        lappend values $counts
    }
    return $values
}

proc bwe_ladder::write {path weights offset strobe frozen count seed} {
    variable bits
    if {[llength $weights] != 11} {
        error "need 11 weights, got [llength $weights]"
    }
    expr {srand($seed)}
    set channel [open $path w]
    puts $channel "# written by tests/bwe_ladder.tcl: offset $offset w0, strobe sigma $strobe w0, frozen sigma $frozen w0, K $count, seed $seed"
    foreach bit $bits {
        foreach direction {down up} {
            puts $channel "$bit $direction [measure $weights $bit $direction $offset $strobe $frozen $count]"
        }
    }
    close $channel
    return $path
}
