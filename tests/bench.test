package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set work [file join $root build tests bench]
source [file join $root design sweep.tcl]

trace add execution tcltest::cleanupTests enter \
    [list apply {args {set ::failed $::tcltest::numTests(Failed)}}]
trace add execution tcltest::cleanupTests leave \
    [list apply {args {if {$::failed > 0} {exit 1}}}]

proc case {name} {
    file join $::cases $name
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the comparator renamed strongarm_core, with xp, xn and tail as ports so
# that the bench's probes of xdut.xp and the like reach it through a wrapper
proc core {} {
    set ports "inp inn clk outp outn vdd vss"
    set text [read_text [file join $::root netlist strongarm.spice]]
    set count [regsub -all -line "^\\.subckt strongarm $ports\$" $text \
                   ".subckt strongarm_core $ports xp xn tail" text]
    if {$count != 1} {
        error "netlist/strongarm.spice: $count lines \".subckt strongarm $ports\", expected one"
    }
    set path [file join $::work strongarm_core.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

file mkdir $work
set diff_pair [file join $root netlist diff_pair.spice]
set strongarm [file join $root netlist strongarm.spice]
set strongarm_core [core]

# name, bench, cells and the case's parameters
set runs [list \
    cmp_plain cmp [list $diff_pair $strongarm] {} \
    cmp_plus cmp [list $diff_pair $strongarm_core [case bench_strongarm_offset.spice]] {planted_offset=3.00m} \
    cmp_minus cmp [list $diff_pair $strongarm_core [case bench_strongarm_offset.spice]] {planted_offset=-1.70m} \
    cmp_far cmp [list $diff_pair $strongarm_core [case bench_strongarm_offset.spice]] {planted_offset=25m} \
    cmp_outp_load cmp [list $diff_pair $strongarm_core [case bench_strongarm_outp_load.spice]] {} \
    cmp_outn_load cmp [list $diff_pair $strongarm_core [case bench_strongarm_outn_load.spice]] {} \
    kickback_equal kickback [list $diff_pair $strongarm [case bench_cxdac.spice]] {top_ground=450f rep_ground=470f} \
    kickback_rep kickback [list $diff_pair $strongarm [case bench_cxdac.spice]] {top_ground=450f rep_ground=517f} \
    kickback_top kickback [list $diff_pair $strongarm [case bench_cxdac.spice]] {top_ground=497f rep_ground=470f} \
    kickback_stuck kickback [list [case bench_strongarm_stuck.spice] [case bench_cxdac.spice]] {top_ground=450f rep_ground=470f} \
]

# the bench's title, the tt header of design/sweep.tcl, the cells, then
# the rest of the bench
proc deck {name bench cells parameters} {
    set lines [split [read_text [file join $::root bench $bench.sp]] \n]
    set deck [list "[lindex $lines 0] at tt" [sweep::header tt]]
    foreach cell $cells {
        lappend deck ".include $cell"
    }
    if {$parameters ne ""} {
        lappend deck ".param $parameters"
    }
    set folder [file join $::work $name]
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [concat $deck [lrange $lines 1 end]] \n]
    close $channel
    return $folder
}

# a run's log, or an error where ngspice failed
proc finish {name channel} {
    set text [read $channel]
    if {[catch {close $channel} message]} {
        dict set ::logs $name [list 0 "$text\n$message"]
    } else {
        dict set ::logs $name [list 1 $text]
    }
    set output [open [file join $::work $name run.out] w]
    puts -nonewline $output $text
    close $output
}

# two runs at a time, each in its own folder
set logs {}
set ::env(OMP_NUM_THREADS) 1
set started [clock milliseconds]
set running {}
foreach {name bench cells parameters} $runs {
    set folder [deck $name $bench $cells $parameters]
    cd $folder
    lappend running $name [open "|ngspice -b run.sp 2>@1" r]
    cd $root
    if {[llength $running] == 4} {
        finish {*}[lrange $running 0 1]
        set running [lrange $running 2 end]
    }
}
foreach {name channel} $running {
    finish $name $channel
}
puts "bench runs: [expr {([clock milliseconds] - $started) / 1000.0}] s"

proc log {name} {
    lassign [dict get $::logs $name] ok text
    if {!$ok} {
        error "ngspice failed on $name:\n$text"
    }
    return $text
}

# every value printed as "name = number"
proc values {name figure} {
    set result {}
    foreach line [split [log $name] \n] {
        if {[regexp "^\\s*$figure\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            lappend result $value
        }
    }
    return $result
}

proc figure {name figure} {
    set found [values $name $figure]
    if {[llength $found] != 1} {
        error "$name: $figure printed [llength $found] times"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value]} {
        error "$name: $figure is not a number: \"$value\""
    }
    return $value
}

proc said {name pattern} {
    expr {[lsearch -glob [split [log $name] \n] $pattern] >= 0}
}

proc report {text} {
    puts "    $text"
}

# offset

proc planted {name planted} {
    set own [figure cmp_plain offset_mv]
    set offset [figure $name offset_mv]
    report "$name: offset_mv $offset, planted $planted plus own $own"
    expr {abs($offset - ($planted + $own)) <= 0.06}
}

test bench-1.1 {the mirrored comparator has no offset beyond the search's resolution} -body {
    set own [figure cmp_plain offset_mv]
    report "cmp_plain: offset_mv $own"
    expr {abs($own) <= 0.06}
} -result 1

test bench-1.2 {+3.00 mV planted in series with inp reads +3.00 mV} -body {
    planted cmp_plus 3.00
} -result 1

test bench-1.3 {-1.70 mV planted reads -1.70 mV} -body {
    planted cmp_minus -1.70
} -result 1

test bench-1.4 {25 mV planted, past the search range, prints no offset} -body {
    list [said cmp_far "offset search failed*"] [values cmp_far offset_mv] [values cmp_far delay_ns]
} -result {1 {} {}}

# decision time

# rise and fall delays in ns from the out_at lines: each follows the rising
# clock edge (2.5 ns + 5 ns k) of one of the last four strobes, whose
# decision gives its direction
proc delays {name} {
    set strobes {}
    foreach line [split [log $name] \n] {
        if {[regexp {^strobe (\d+) vd \S+ at edge \S+ decision (\d)$} $line -> k decision]} {
            lappend strobes $k $decision
        }
    }
    set strobes [lrange $strobes end-7 end]
    set rise {}
    set fall {}
    set index 1
    foreach {k decision} $strobes {
        set edge [expr {2.5 + 5.0 * $k}]
        set delay [expr {[figure $name out_at_$index] * 1e9 - $edge}]
        if {$delay <= 0 || $delay >= 2.5} {
            error "$name: out_at_$index is $delay ns from the edge of strobe $k"
        }
        if {$decision} {
            lappend rise $delay
        } else {
            lappend fall $delay
        }
        incr index
    }
    if {[llength $rise] != 2 || [llength $fall] != 2} {
        error "$name: the last four strobes do not alternate: $strobes"
    }
    set rise [tcl::mathfunc::max {*}$rise]
    set fall [tcl::mathfunc::max {*}$fall]
    set delay [figure $name delay_ns]
    report [format "%s: rise %.5f ns, fall %.5f ns, delay_ns %s" $name $rise $fall $delay]
    list $rise $fall $delay
}

# the slower direction, whether it leads by 0.1 ns, and whether delay_ns is it
proc slower {name} {
    lassign [delays $name] rise fall delay
    list [expr {$rise > $fall ? "rise" : "fall"}] [expr {abs($rise - $fall) > 0.1}] \
        [expr {abs($delay - max($rise, $fall)) < 1e-4}]
}

test bench-2.1 {delay_ns is the slower direction of the mirrored comparator} -body {
    lindex [slower cmp_plain] 2
} -result 1

test bench-2.2 {100 fF on outp: the rising edge is slower and gives delay_ns} -body {
    slower cmp_outp_load
} -result {rise 1 1}

test bench-2.3 {100 fF on outn: the falling edge is slower and gives delay_ns} -body {
    slower cmp_outn_load
} -result {fall 1 1}

# kickback

set balanced_edges {42.5n 47.5n 102.5n 107.5n}

# edge, input, kick and common of each decision, from the deck's echo
proc edges {name} {
    set result {}
    foreach line [split [log $name] \n] {
        if {[regexp {^edge (\S+) input (\S+) kick (\S+) common (\S+) outp \S+$} $line -> edge input kick common]} {
            dict set result $edge [list $input $kick $common]
        }
    }
    if {[dict size $result] != 6} {
        error "$name: [dict size $result] edge lines, expected six"
    }
    return $result
}

# |common| times 2 (C_rep - C_top) / (C_rep + C_top), the largest of
# the balanced edges. the pair's gates and the reset devices add alike to
# both nodes, so the bench reads somewhat below it.
proc hand {name top rep} {
    set largest 0
    dict for {edge line} [edges $name] {
        if {$edge in $::balanced_edges} {
            set common [lindex $line 2]
            set largest [expr {max($largest, abs($common * 2 * ($rep - $top) / ($rep + $top)))}]
        }
    }
    return $largest
}

proc unequal {name top rep} {
    set hand [hand $name $top $rep]
    set kick [figure $name kickback_lsb]
    report [format "%s: kickback_lsb %s, hand %.4f, ratio %.3f" $name $kick $hand [expr {$kick / $hand}]]
    expr {abs($kick / $hand - 1) <= 0.25}
}

test bench-3.1 {top and rep of 470 fF: no kick} -body {
    set kick [figure kickback_equal kickback_lsb]
    report "kickback_equal: kickback_lsb $kick"
    expr {$kick < 0.05}
} -result 1

test bench-3.2 {rep 10 % larger: the kick of the common mode on unequal nodes} -body {
    unequal kickback_rep 470 517
} -result 1

test bench-3.3 {top 10 % larger: the same kick} -body {
    unequal kickback_top 517 470
} -result 1

test bench-3.4 {kickback_lsb is the worst balanced edge, not a stepped one} -body {
    set worst 0
    set stepped 0
    dict for {edge line} [edges kickback_rep] {
        if {$edge in $balanced_edges} {
            set worst [expr {max($worst, [lindex $line 1])}]
        } else {
            set stepped [expr {max($stepped, [lindex $line 1])}]
        }
    }
    list [expr {$stepped > $worst}] [expr {abs([figure kickback_rep kickback_lsb] - $worst) < 1e-5}] \
        [expr {abs([figure kickback_rep kickback_signal_lsb] - $stepped) < 1e-5}]
} -result {1 1 1}

test bench-3.5 {a comparator that never resolves prints no kick} -body {
    list [said kickback_stuck "edge 42.5n: the comparator did not resolve*"] \
        [values kickback_stuck kickback_lsb] [values kickback_stuck kickback_signal_lsb]
} -result {1 {} {}}

tcltest::cleanupTests
