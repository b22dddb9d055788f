package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set out [file join $root build test layout]
file mkdir $out

trace add execution tcltest::cleanupTests enter \
    [list apply {args {set ::failed $::tcltest::numTests(Failed)}}]
trace add execution tcltest::cleanupTests leave \
    [list apply {args {if {$::failed > 0} {exit 1}}}]

# runs magic on a script with extra environment, returns exit status and output
# env is restored key by key, because unsetting the whole array unlinks it
# from the process environment
proc magic_run {script settings} {
    dict set settings GDS_DIR $::out
    set saved {}
    dict for {key value} $settings {
        if {[info exists ::env($key)]} {
            dict set saved $key $::env($key)
        }
        set ::env($key) $value
    }
    try {
        set status [catch {exec magic -dnull -noconsole -rcfile $::rc $script 2>@1} output]
    } finally {
        dict for {key value} $settings {
            if {[dict exists $saved $key]} {
                set ::env($key) [dict get $saved $key]
            } else {
                unset ::env($key)
            }
        }
    }
    return [list $status $output]
}

proc build {cell args} {
    magic_run [file join $::root layout build.tcl] [concat [list CELL $cell] $args]
}

proc probe {call args} {
    magic_run [file join $::cases layout_probe.tcl] [concat [list PROBE $call] $args]
}

proc said {result pattern} {
    lassign $result status output
    expr {$status != 0 && [string match $pattern $output]}
}

test layout-1.1 {the unit cell builds on sky130A} -body {
    file delete [file join $out cap_unit.gds]
    lassign [build cap_unit PDK sky130A] status output
    list $status [file exists [file join $out cap_unit.gds]]
} -result {0 1}

test layout-1.2 {a kit other than sky130A is refused} -body {
    file delete [file join $out cap_unit.gds]
    set result [build cap_unit PDK nokit]
    list [said $result "*sky130A only, not 'nokit'*"] [file exists [file join $out cap_unit.gds]]
} -result {1 0}

test layout-1.3 {a cell that no script draws fails} -body {
    said [build no_such_cell] "*no layout script draws no_such_cell*"
} -result 1

test layout-2.1 {an unknown plate flavour fails} -body {
    said [probe {cap_unit::draw sideways none}] "*no flavour sideways/none*"
} -result 1

test layout-2.2 {an unknown bottom flavour fails} -body {
    said [probe {cap_unit::draw down sideways}] "*no flavour down/sideways*"
} -result 1

test layout-2.3 {cap_xunit joins only neighbours} -body {
    said [probe {cap_xunit::draw probe_row {{down none} {down none} {down none}} {{0 2}}}] \
        "*only neighbours can be joined*"
} -result 1

test layout-2.4 {an unknown small unit flavour fails} -body {
    said [probe {cap_small::draw down lane3}] "*no flavour down/lane3*"
} -result 1

test layout-3.1 {unit counts come from the design file} -body {
    lassign [probe {iwacx::design b}] status output
    list $status [regexp {result: 14} $output]
} -result {0 1}

test layout-3.2 {a count that is not a number fails} -body {
    said [probe {iwacx::design a} PROBE_ROOT [file join $cases layout_design_bad]] \
        "*ladder(a) is not an integer*"
} -result 1

test layout-3.3 {a missing count fails} -body {
    said [probe {iwacx::design rep} PROBE_ROOT [file join $cases layout_design_missing]] \
        "*does not set ladder(rep)*"
} -result 1

test layout-3.4 {a termination wider than the array fails} -body {
    said [probe {cxc_ladder::main} PROBE_ROOT [file join $cases layout_design_wide]] \
        "*termination (20) must fit 19 units*"
} -result 1

test layout-3.5 {a replica wider than the xc columns fails} -body {
    said [probe {cxc_ladder::main} PROBE_ROOT [file join $cases layout_design_replica]] \
        "*replica (15) 14 units*"
} -result 1

proc nets {call args} {
    set result [magic_run [file join $::cases layout_nets.tcl] \
                    [concat [list NETS_CALL $call NETS_DIR [file join $::out nets]] $args]]
    lassign $result status output
    if {$status != 0 || ![regexp -line {^result: (.*)$} $output -> nets]} {
        return $output
    }
    return $nets
}

test layout-4.1 {a finger narrower than the kit's 0.42 um fails} -body {
    said [probe {bp_switch::draw probe_switch 2 1 0.3}] "*finger width 0.3 is below the kit's 0.42 um*"
} -result 1

test layout-4.2 {a finger count of zero fails} -body {
    said [probe {bp_switch::draw probe_switch 0 1 0.84}] "*finger count '0' is not a positive integer*"
} -result 1

test layout-4.3 {fingers too wide for a ladder row fail} -body {
    said [probe {drv_nor2::draw probe_nor 2.4 0.42}] "*fingers of 2.40 um do not fit a 6.0 um row*"
} -result 1

test layout-4.4 {a switch is one ladder row tall and keeps its size with halved fingers} -body {
    set sizes {}
    foreach width {0.84 0.42} {
        lassign [probe "bp_switch::draw probe_switch 2 1 $width; load probe_switch; select top cell;
                        lmap v \[box values\] {magic::i2u \$v}"] status output
        regexp -line {^result: (.*)$} $output -> box
        lappend sizes $status $box
    }
    set sizes
} -result {0 {0.0 0.0 6.93 6.0} 0 {0.0 0.0 6.93 6.0}}

test layout-4.5 {every driver is one ladder row tall} -body {
    set heights {}
    foreach call {{drv_inv::draw probe_cell 0.84 0.42} {drv_nand2::draw probe_cell 0.84 0.84}
                  {drv_nor2::draw probe_cell 1.68 0.42}} {
        lassign [probe "$call; load probe_cell; select top cell; magic::i2u \[box height\]"] status output
        regexp -line {^result: (.*)$} $output -> height
        lappend heights $status $height
    }
    set heights
} -result {0 6.0 0 6.0 0 6.0}

test layout-4.6 {a guard ring opening under 1.3 um fails} -body {
    said [probe {guard_p::draw probe_ring 1.2 6.0}] "*opening 1.2 by 6.0 um is below 1.3 um*"
} -result 1

# lvs refuses cells without devices, so the extracted rings stand in:
# each must be one net on its port
test layout-5.1 {guard_p is the net vss alone, without devices} -body {
    nets {guard_p::draw guard_p 16.0 6.0}
} -result {vss 0}

test layout-5.2 {guard_n is the net vdd alone, without devices} -body {
    nets {guard_n::draw guard_n 8.0 6.0}
} -result {vdd 0}

test layout-5.3 {a guard_n cut across both sides is two nets} -body {
    set result [nets {guard_n::draw guard_n 8.0 6.0} NETS_CUT {2.0 -1.0 2.5 9.0}]
    list [lindex $result 0] [llength [lrange $result 0 end-1]]
} -result {vdd 2}


test layout-6.1 {the trim bank puts each bit's units, the ground units, c_s and the fine units in its slots} -body {
    lassign [probe {trim_bank::slots $trim_bank::ground $trim_bank::fine}] status output
    regexp {result: (.*)} $output -> slots
    set counts {}
    foreach net {q[0] q[1] q[2] q[3] q[4] q[5] q[6] vss rep fine} {
        lappend counts [llength [lsearch -exact -all $slots $net]]
    }
    list $status $counts [lsearch -exact $slots rep] [lsearch -exact -all $slots fine] [llength $slots]
} -result {0 {1 2 4 8 16 32 64 5 1 3} 133 {134 135 136} 140}

test layout-6.2 {a ground group larger than the array fails} -body {
    said [probe {trim_bank::slots 12 2}] "*slots do not fit 140*"
} -result 1

test layout-6.3 {a row with three q nets fails} -body {
    said [probe {trim_bank::row_flavours {q[5] q[4] q[3] vss}}] "*more than two q nets*"
} -result 1

test layout-6.4 {each row holds at most two q nets, and each bit's rows start at or above the rows of the bit below} -body {
    lassign [probe {set slots [trim_bank::slots $trim_bank::ground $trim_bank::fine]
                    set most 0
                    for {set row 0} {$row < $trim_bank::rows} {incr row} {
                        set nets [lrange $slots [expr {$row * $trim_bank::cols}] [expr {($row + 1) * $trim_bank::cols - 1}]]
                        set most [expr {max($most, [llength [lsort -unique [lsearch -glob -all -inline $nets q*]]])}]
                    }
                    set rising 1
                    for {set k 1} {$k < $trim_bank::bits} {incr k} {
                        set first [lsearch -exact $slots q\[$k\]]
                        set below [lindex [lsearch -exact -all $slots q\[[expr {$k - 1}]\]] end]
                        if {$first < $below} {
                            set rising 0
                        }
                    }
                    list $most $rising}] status output
    list $status [regexp -line {^result: (.*)$} $output -> result] $result
} -result {0 1 {2 1}}

test layout-6.5 {c_s takes rep up and t down, the fine units tie their bottom plates and take rep up} -body {
    lassign [probe {lindex [trim_bank::row_flavours {rep fine fine dummy}] 0}] status output
    list $status [regexp {result: (.*)} $output -> flavours] $flavours
} -result {0 1 {{up down} {up tie} {up tie} {tie tie}}}

test layout-7.1 {the dac labels each port of its schematic once, in the top cell} -body {
    set channel [open [file join $root netlist cxdac.spice] r]
    regexp -line {^\.subckt cxdac (.*)$} [read $channel] -> ports
    close $channel
    lassign [probe {cxdac::main; load cxdac; select top cell; select clear; select area label
                    lmap label [lindex [what -list] 1] {
                        if {[lindex $label 2] ne ""} continue
                        lindex $label 0
                    }}] status output
    regexp -line {^result: (.*)$} $output -> labels
    list $status [expr {[lsort $labels] eq [lsort $ports]}] [llength $labels]
} -result {0 1 25}

test layout-7.3 {a held code whose nor row sits above a nand row fails} -body {
    said [probe {set cxdac::held 64; cxdac::main}] "*nor row of the held code 64 lies above a nand row*"
} -result 1

test layout-7.2 {a trim column that leaves the bit column fails} -body {
    said [probe {set cxdac::trim_y 40.0; cxdac::main}] "*trim column (40.0 to 88.0 um) leaves the bit column*"
} -result 1

# common centroid of the built pair, and copies with one finger moved or a
# dummy erased by tests/cases/layout_finger.tcl
proc finger {gds copy x dx} {
    magic_run [file join $::cases layout_finger.tcl] \
        [list FINGER_GDS $gds FINGER_OUT $copy FINGER_X $x FINGER_DX $dx]
}

proc centroids {gds} {
    lassign [probe "diff_pair::check $gds [file join $::out check]"] status output
    if {$status != 0 || ![regexp -line {^result: (\S+)$} $output -> distance]} {
        return $output
    }
    return [format %.4f $distance]
}

set pair_gds [file join $out diff_pair.gds]

test layout-8.1 {the built pair's inp and inn centroids coincide, with a dummy at each end} -body {
    file delete $pair_gds
    lassign [build diff_pair] status
    list $status [centroids $pair_gds]
} -result {0 0.0000}

# the leftmost inp finger of the built pair
proc first_inp {} {
    lassign [probe "diff_pair::gates $::pair_gds [file join $::out check]"] status output
    regexp -line {^result: (.*)$} $output -> gates
    foreach finger [lsort -real -index 0 $gates] {
        if {[lindex $finger 2] eq "inp"} {
            return [lindex $finger 0]
        }
    }
    return none
}

# one finger of eight moved by 0.04 um moves its side's centroid by 0.005 um
test layout-8.2 {one inp finger moved by 0.04 um is at the limit and passes} -body {
    set copy [file join $out diff_pair_moved.gds]
    lassign [finger $pair_gds $copy [first_inp] 0.04] status
    list $status [centroids $copy]
} -result {0 0.0050}

test layout-8.3 {one inp finger moved by 0.045 um is past the limit and fails} -body {
    set copy [file join $out diff_pair_moved.gds]
    lassign [finger $pair_gds $copy [first_inp] 0.045] status
    list $status [string match "*centroids are 0.0056 um apart, over 0.005 um*" [centroids $copy]]
} -result {0 1}

test layout-8.4 {a row whose left dummy is erased fails} -body {
    set copy [file join $out diff_pair_bare.gds]
    lassign [probe "diff_pair::gates $pair_gds [file join $out check]"] - output
    regexp -line {^result: (.*)$} $output -> gates
    set left [lindex [lsort -real -index 0 $gates] 0 0]
    lassign [finger $pair_gds $copy $left erase] status
    list $status [string match "*row end at x = * is a finger on inp, not a dummy on vss*" [centroids $copy]]
} -result {0 1}

test layout-8.5 {a missing pair layout fails} -body {
    string match "*no layout at *no_such_pair.gds*" [centroids [file join $out no_such_pair.gds]]
} -result 1

test layout-9.1 {strongarm labels each port of its schematic once, in the top cell} -body {
    set channel [open [file join $root netlist strongarm.spice] r]
    regexp -line {^\.subckt strongarm (.*)$} [read $channel] -> ports
    close $channel
    lassign [probe {strongarm::main; load strongarm; select top cell; select clear; select area label
                    lmap label [lindex [what -list] 1] {
                        if {[lindex $label 2] ne ""} continue
                        lindex $label 0
                    }}] status output
    regexp -line {^result: (.*)$} $output -> labels
    list $status [expr {[lsort $labels] eq [lsort $ports]}] [llength $labels]
} -result {0 1 7}

tcltest::cleanupTests
