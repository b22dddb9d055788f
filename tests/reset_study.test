package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root design reset_study.tcl]

# tcltest exits 0 even after a failure, so the count is kept and becomes
# the exit status
trace add execution tcltest::cleanupTests enter \
    [list apply {args {set ::failed $::tcltest::numTests(Failed)}}]
trace add execution tcltest::cleanupTests leave \
    [list apply {args {if {$::failed > 0} {exit 1}}}]

proc ladder_text {devices} {
    set lines [list ".subckt cxc_ladder p\[1\] p\[0\] top rep rst vcm vss" \
                   "X0 n0 n1 sky130_fd_pr__cap_mim_m3_1 l=4 w=4"]
    foreach node {n2 n3 n4 n5 n6 n7 n8 n9} {
        lappend lines "C$node $node vss 1f"
    }
    set k 1
    foreach device $devices {
        lappend lines "X$k $device sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15"
        incr k
    }
    return [join [concat $lines .ends] \n]
}

proc drawn {} {
    lmap node {n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 top rep} {string cat "$node rst vcm vss"}
}

# window that closes

test reset-closing-1 {the first value below the limit after the last above it} -body {
    reset_study::closing {5 0.2 0.09 0.12 0.099 0.05}
} -result 5

test reset-closing-2 {a last value at the limit leaves the window open} -body {
    reset_study::closing {5 0.2 0.1}
} -result {}

test reset-closing-3 {a last value just below the limit closes there} -body {
    reset_study::closing {5 0.2 0.0999}
} -result 3

test reset-closing-4 {every value below the limit closes at one cycle} -body {
    reset_study::closing {0.01 0.02}
} -result 1

# decisions

test reset-successive-1 {binary weights keep every bit below} -body {
    reset_study::successive {1 2 4 8} 3 down
} -result {2 1 1 1 0 1}

test reset-successive-2 {a bit that overshoots is dropped and the next kept} -body {
    reset_study::successive {1 2 5 6} 3 up
} -result {2 1 1 0 0 1}

# ladder

test reset-core-1 {the drawn devices are removed and the nodes become ports} -body {
    lassign [reset_study::core [ladder_text [drawn]]] ports text
    list $ports [lindex [split $text \n] 0] [regexp nfet $text]
} -result {{p[1] p[0] top rep rst vcm vss} {.subckt reset_study_core p[1] p[0] top rep rst vcm vss n0 n1 n2 n3 n4 n5 n6 n7 n8 n9} 0}

test reset-core-2 {a missing reset device fails} -body {
    reset_study::core [ladder_text [lrange [drawn] 0 end-1]]
} -returnCodes error -match glob -result {reset devices on *, expected one on each of*}

test reset-core-3 {a device with another gate fails} -body {
    reset_study::core [ladder_text [lreplace [drawn] 3 3 "n3 vss vcm vss"]]
} -returnCodes error -match glob -result {unexpected device in the ladder: *}

test reset-core-4 {no ladder subckt fails} -body {
    reset_study::core "* nothing\n"
} -returnCodes error -result {no complete subckt cxc_ladder in the ladder netlist}

test reset-ladder-1 {a bridge candidate puts one bridge across each xc} -body {
    set text [reset_study::ladder lvt_2_0.35_bridge_1_0.35 [reset_study::core [ladder_text [drawn]]]]
    list [regexp -all -line {^xb\S+ \S+ rst \S+ vss bridge_switch$} $text] \
        [regexp -line {^xbn9 n9 rst top vss bridge_switch$} $text] \
        [regexp -all -line {^xr\S+ \S+ rst vcm vss reset_switch$} $text] \
        [regexp {w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58} $text]
} -result {10 1 12 1}

test reset-ladder-2 {a stacked candidate has a middle node} -body {
    set text [reset_study::ladder stack_2_0.15 [reset_study::core [ladder_text [drawn]]]]
    list [regexp -line {^xm1 d g m1 b } $text] [regexp -line {^xm2 m1 g s b } $text]
} -result {1 1}

# corners

test reset-corner-1 {a mismatch corner keeps its base and takes a seed} -body {
    reset_study::corner_spec ff_hot_m7
} -result {ff 125 7}

test reset-corner-2 {an unknown corner fails} -body {
    reset_study::corner_spec sf_m1
} -returnCodes error -result {unknown corner "sf_m1"}

test reset-header-1 {the temperature and the seed are set} -setup {
    set folder [tcltest::makeDirectory headers]
    tcltest::makeFile ".param MC_MM_SWITCH=0\n.option seed=1 \n.temp -40\n.param vdd=1.98" ff.spice $folder
} -body {
    lassign [reset_study::header $folder ff_hot_m3] text vdd
    list [split $text \n] $vdd
} -cleanup {
    tcltest::removeDirectory headers
} -result {{{.param MC_MM_SWITCH=1} {.option seed=3} {.temp 125} {.param vdd=1.98} {}} 1.98}

test reset-header-2 {a header without vdd fails} -setup {
    set folder [tcltest::makeDirectory headers]
    tcltest::makeFile ".temp 27" tt.spice $folder
} -body {
    reset_study::header $folder tt
} -cleanup {
    tcltest::removeDirectory headers
} -returnCodes error -result {header tt has no .param vdd}

# rail cases

test reset-force-1 {every force switch of the study deck reaches the rail source of its node} -body {
    set zero [lrepeat 11 0]
    set sequence [dict create plates [list [list 0 $zero]] windows {{rails 3}} \
                      force {{2 {0 1}}} end 6 droop_start 4 long 2]
    set rails {}
    foreach line [split [reset_study::sources $sequence 1.8] \n] {
        if {[regexp {^vf(\S+) (\S+) 0 } $line -> node net]} {
            dict set rails $node $net
        }
    }
    set deck [ratio::read_text [file join $root design reset_study.sp] "study deck"]
    set wrong {}
    set forced {}
    foreach line [split $deck \n] {
        if {[regexp {^sf\S* (\S+) (\S+) force 0 rail} $line -> node net]} {
            lappend forced $node
            if {![dict exists $rails $node] || [dict get $rails $node] ne $net} {
                lappend wrong $line
            }
        }
    }
    list [lsort $forced] $wrong
} -result {{n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 rep top} {}}

tcltest::cleanupTests
