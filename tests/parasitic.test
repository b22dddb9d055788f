package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root design parasitic.tcl]

# tcltest exits 0 even after a failure, so the count is kept and becomes
# the exit status
trace add execution tcltest::cleanupTests enter \
    [list apply {args {set ::failed $::tcltest::numTests(Failed)}}]
trace add execution tcltest::cleanupTests leave \
    [list apply {args {if {$::failed > 0} {exit 1}}}]

# helpers

proc within {expected actual} {
    lassign $expected value tolerance
    if {[llength $actual] != 1 || ![string is double -strict $actual]} {
        return 0
    }
    expr {abs($actual - $value) <= $tolerance}
}
tcltest::customMatch within within

# a list matches a list of expected values, the tolerance last
proc within_all {expected actual} {
    set tolerance [lindex $expected end]
    set values [lrange $expected 0 end-1]
    if {[llength $actual] != [llength $values]} {
        return 0
    }
    foreach value $values item $actual {
        if {![string is double -strict $item] || abs($item - $value) > $tolerance} {
            return 0
        }
    }
    return 1
}
tcltest::customMatch within-all within_all

proc case {name} {
    file join $::cases parasitic_$name.spice
}

proc extract {name {design ""}} {
    if {$design eq ""} {
        set design $::design
    }
    parasitic::from_netlist [case $name] $design
}

# largest difference from the expected values, over the keys of expected
proc worst {par expected} {
    set worst 0.0
    dict for {key value} $expected {
        set worst [expr {max($worst, abs([dict get $par $key] - $value))}]
    }
    return $worst
}

set design [ratio::design [file join $cases parasitic_design.tcl]]
set expected {}
for {set k 0} {$k <= 10} {incr k} {
    if {$k < 10} {
        dict set expected xc_plate$k 2.0
        dict set expected cross$k 0.4
    }
    dict set expected c_plate$k 1.5
    dict set expected vss$k [expr {$k == 10 ? 20.55 : 10.25 + $k}]
}
# the ends of the good case differ from the rest, read off its lines
dict set expected xc_plate0 2.02
dict set expected xc_plate1 1.98
dict set expected c_plate0 1.49
dict set expected c_plate10 1.51
dict set expected cross0 0.396
dict set expected cross9 0.404

# values

test parasitic-value-1 {SPICE scale suffixes} -body {
    lmap value {2.5e-14 25f 25fF 0.025p 2.5E-14 25e-3p 1meg 2mil} {
        parasitic::farads $value test
    }
} -result {2.5e-14 2.5e-14 2.5e-14 2.5e-14 2.5e-14 2.5e-14 1000000.0 5.08e-5}

test parasitic-value-2 {a value with a stray character fails} -body {
    parasitic::farads 25x test
} -returnCodes error -match glob -result {*not a capacitance*}

test parasitic-value-3 {a comma fails} -body {
    parasitic::farads 3,0f test
} -returnCodes error -match glob -result {*not a capacitance*}

# net names

test parasitic-net-1 {ladder nodes} -body {
    lmap net {n0 n9 top n10 p[3] vss} {parasitic::node_index $net}
} -result {0 9 10 {} {} {}}

test parasitic-net-2 {driven plates} -body {
    lmap net {p[0] p[10] p[11] p3 n3} {parasitic::plate_index $net}
} -result {0 10 {} {} {}}

# spread

test parasitic-spread-1 {high outlier last} -body {
    lrange [parasitic::spread {2.0 2.0 2.1}] 1 2
} -match glob -result {0.03278688524590* 2}

test parasitic-spread-2 {high outlier first} -body {
    lrange [parasitic::spread {2.1 2.0 2.0}] 1 2
} -match glob -result {0.03278688524590* 0}

test parasitic-spread-3 {low outlier last} -body {
    lindex [parasitic::spread {2.0 2.0 1.9}] 2
} -result 2

test parasitic-spread-4 {low outlier first} -body {
    lindex [parasitic::spread {1.9 2.0 2.0}] 2
} -result 0

test parasitic-spread-5 {the farther of a high and a low outlier wins, in both orders} -body {
    list [lindex [parasitic::spread {1.9 2.0 2.2}] 2] [lindex [parasitic::spread {2.2 2.0 1.9}] 2]
} -result {2 0}

test parasitic-spread-6 {all zero has no spread} -body {
    parasitic::spread {0 0 0}
} -result {0.0 0.0 0}

test parasitic-summary-1 {the summary names the worst link of each quantity} -body {
    set par [dict replace $expected cross7 0.5 vss2 9.0 xc_plate3 1.9]
    set lines [parasitic::summary $par]
    list [llength $lines] \
        [string match "*cross*mean*0.4100 fF, worst  21.95 % off at 7 (0.5000 fF)" [lindex $lines 2]] \
        [string match "*vss*worst*off at 2 (9.0000 fF)" [lindex $lines 3]] \
        [string match "*xc_plate*mean    1.9900 fF, worst   4.52 % off at 3 (1.9000 fF)" [lindex $lines 0]]
} -result {4 1 1 1}

test parasitic-summary-2 {a quantity missing from the dict fails} -body {
    parasitic::summary [dict remove $expected c_plate4]
} -returnCodes error -match glob -result {*c_plate4*}

# netlists

test parasitic-netlist-1 {a good netlist, every value to 1e-6} -body {
    worst [extract good] $expected
} -match within -result {0 1e-6}

test parasitic-netlist-2 {a good netlist gives the keys in the order of ratio.tcl} -body {
    dict keys [extract good]
} -result [list {*}$ratio::parasitic_keys]

test parasitic-netlist-3 {a missing file fails} -body {
    extract absent
} -returnCodes error -match glob -result {netlist *parasitic_absent.spice not found}

test parasitic-netlist-4 {a garbled capacitor fails and is named} -body {
    extract garbled
} -returnCodes error -match glob -result {*parasitic_garbled.spice:*: Cw99 is not a capacitance: "3,0f"}

test parasitic-netlist-5 {an unparsed line fails} -body {
    extract unparsed
} -returnCodes error -match glob -result {*parasitic_unparsed.spice:*: can't parse "R1 n2 n3 10"}

test parasitic-netlist-6 {n2 to p[5] fails and is named} -body {
    extract coupling
} -returnCodes error -match glob -result {*unexpected coupling*Cw98 couples n2 to p\[5\]*}

test parasitic-netlist-7 {n2 to n4 fails and is named} -body {
    extract skip
} -returnCodes error -match glob -result {*unexpected coupling*Cw98 couples n2 to n4, which are not adjacent*}

test parasitic-netlist-8 {one link's cross of 2.3 % over the rest is kept on its link} -body {
    set par [extract spread]
    list [dict get $par cross7] [dict get $par cross6] [dict get $par cross8]
} -match within-all -result {0.4092 0.4 0.4 1e-9}

test parasitic-netlist-9 {a cross of 2.2 % over the rest is kept on its link too} -body {
    dict get [extract spread_under] cross7
} -match within -result {0.4088 1e-9}

test parasitic-netlist-10 {a missing node fails} -body {
    extract missing_node
} -returnCodes error -match glob -result {*has no node n7}

test parasitic-netlist-11 {one xC unit short fails} -body {
    extract mim_count
} -returnCodes error -match glob -result {*MIM units between n4 and n5: 2, expected b = 3*}

test parasitic-netlist-12 {a MIM between n2 and p[5] fails} -body {
    extract mim_extra
} -returnCodes error -match glob -result {*MIM units between n2 and p\[5\]: 1, expected none*}

test parasitic-netlist-13 {a MIM of another size fails} -body {
    extract mim_size
} -returnCodes error -match glob -result {*MIM X999 is 3.8 x 4.0 um, the unit is 4.0 x 4.0 um*}

test parasitic-netlist-14 {the counts follow the design} -body {
    extract good [dict replace $design b 4]
} -returnCodes error -match glob -result {*MIM units between n0 and n1: 3, expected b = 4*}

test parasitic-netlist-15 {a series pair counts as one unit on n0} -body {
    worst [extract good [dict replace $design term 1 pairs 1]] $expected
} -match within -result {0 1e-6}

test parasitic-netlist-16 {another subcircuit fails} -body {
    extract no_subckt
} -returnCodes error -match glob -result {*.subckt cxc_link, expected cxc_ladder}

test parasitic-netlist-17 {a netlist without .ends fails} -body {
    extract no_ends
} -returnCodes error -match glob -result {*has no .ends for cxc_ladder}

# command line

proc run {args} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root design parasitic.tcl] {*}$args} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            return [list [lindex $code 2] $output]
        }
        return [list error $output]
    }
    return [list 0 $output]
}

test parasitic-cli-1 {a good netlist writes a file that ratio.tcl reads} -setup {
    close [file tempfile out parasitic.txt]
} -body {
    lassign [run -netlist [case good] -design [file join $cases parasitic_design.tcl] \
                 -out $out] status output
    set channel [open $out]
    set first [gets $channel]
    close $channel
    list $status [string match "# generated by design/parasitic.tcl from *parasitic_good.spice" $first] \
        [expr {[worst [ratio::parasitic $out] $expected] < 1e-6}] \
        [regexp -line {^\s+vss\s+mean\s+15\.2773 fF, worst\s+34\.51 % off at 10 \(20\.5500 fF\)$} $output]
} -cleanup {
    file delete $out
} -result {0 1 1 1}

test parasitic-cli-2 {a bad netlist exits non-zero and writes nothing} -setup {
    close [file tempfile out parasitic.txt]
    file delete $out
} -body {
    lassign [run -netlist [case coupling] -design [file join $cases parasitic_design.tcl] \
                 -out $out] status output
    list $status [file exists $out] [string match "parasitic: *Cw98*" $output]
} -result {1 0 1}

test parasitic-cli-3 {an unknown option exits non-zero} -body {
    lindex [run -corner tt] 0
} -result 1

test parasitic-cli-4 {an option without a file exits non-zero} -body {
    run -netlist
} -match glob -result {1 {parasitic: option -netlist needs a file name*}}

test parasitic-cli-5 {a missing design file exits non-zero} -body {
    run -netlist [case good] -design [file join $cases parasitic_design_absent.tcl] -out /dev/null
} -match glob -result {1 {parasitic: design file * not found}}

# a tuned link: whole units and a fine unit of its own size

set tuned_design [ratio::design [file join $cases parasitic_design_tuned.tcl]]

test parasitic-tuned-1 {a fine unit of the design's size passes, its wiring shared over three units} -body {
    set par [extract tuned $tuned_design]
    format %.4f [dict get $par xc_plate1]
} -result 1.9800

test parasitic-tuned-2 {a fine unit of another size fails} -body {
    extract tuned_size $tuned_design
} -returnCodes error -match glob -result {*MIM X9 is 2.4 x 2.4 um, the unit is 4.0 x 4.0 um*}

test parasitic-tuned-3 {the plain design refuses the fine unit} -body {
    extract tuned
} -returnCodes error -match glob -result {*is 2.5 x 2.5 um*}

test parasitic-tuned-4 {the fine unit belongs to its own link only} -body {
    list [parasitic::fine_link [dict get $tuned_design tuned] n1 n2 2.5 2.5] \
        [parasitic::fine_link [dict get $tuned_design tuned] n2 n1 2.5 2.5] \
        [parasitic::fine_link [dict get $tuned_design tuned] n2 n3 2.5 2.5] \
        [parasitic::fine_link [dict get $tuned_design tuned] n1 vss 2.5 2.5]
} -result {1 1 {} {}}

tcltest::cleanupTests
