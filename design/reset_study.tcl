# reset study: runs design/reset_weights.sp and design/reset_study.sp for each
# reset candidate at each corner, and writes the candidate table

source [file join [file dirname [file normalize [info script]]] ratio.tcl]

namespace eval reset_study {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file normalize [info script]]
    # corner: header, temperature in C ("" keeps the header's)
    variable corners {
        tt {tt ""} ss {ss ""} ff {ff ""} ss_cold {ss -40} ff_hot {ff 125}
    }
    variable residue_corners {ss ss_cold tt ff}
    variable droop_corners {ss ff_hot}
    variable ratio_corners {tt ss ff}
    # candidate: reset device w and l in um, devices in series, bridge
    # device w and l ({} for none), nodes without a reset device
    variable candidates {
        lvt_1_0.15               {reset {1 0.15} stack 1 bridge {} bare {}}
        lvt_1.5_0.15             {reset {1.5 0.15} stack 1 bridge {} bare {}}
        lvt_2_0.15               {reset {2 0.15} stack 1 bridge {} bare {}}
        lvt_3_0.15               {reset {3 0.15} stack 1 bridge {} bare {}}
        lvt_1_0.25               {reset {1 0.25} stack 1 bridge {} bare {}}
        lvt_1_0.35               {reset {1 0.35} stack 1 bridge {} bare {}}
        lvt_1_0.5                {reset {1 0.5} stack 1 bridge {} bare {}}
        lvt_1_1                  {reset {1 1} stack 1 bridge {} bare {}}
        lvt_2_0.35               {reset {2 0.35} stack 1 bridge {} bare {}}
        lvt_3_0.35               {reset {3 0.35} stack 1 bridge {} bare {}}
        lvt_2.5_0.35             {reset {2.5 0.35} stack 1 bridge {} bare {}}
        lvt_2_0.5                {reset {2 0.5} stack 1 bridge {} bare {}}
        lvt_3_0.5                {reset {3 0.5} stack 1 bridge {} bare {}}
        lvt_4_0.5                {reset {4 0.5} stack 1 bridge {} bare {}}
        stack_1_0.15             {reset {1 0.15} stack 2 bridge {} bare {}}
        stack_2_0.15             {reset {2 0.15} stack 2 bridge {} bare {}}
        lvt_1_0.15_bridge_1_0.15 {reset {1 0.15} stack 1 bridge {1 0.15} bare {}}
        lvt_1_0.35_bridge_1_0.35 {reset {1 0.35} stack 1 bridge {1 0.35} bare {}}
        lvt_1_0.5_bridge_1_0.5   {reset {1 0.5} stack 1 bridge {1 0.5} bare {}}
        lvt_2_0.35_bridge_1_0.35 {reset {2 0.35} stack 1 bridge {1 0.35} bare {}}
        lvt_2_0.5_bridge_1_0.5   {reset {2 0.5} stack 1 bridge {1 0.5} bare {}}
    }
    variable cycle 5e-9
    variable edge 0.2e-9
    variable limit_lsb 0.1
    variable conversion_cycles 11
    # further table rows at these windows
    variable fixed_windows {lvt_1_0.15 {2 10 20 40} lvt_2_0.35 {22}}
    variable nodes {n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 top rep}
    # rail of the even and the odd nodes, n0 first
    variable rail_patterns {from_vss {0 0} from_vdd {1 1} alternate_a {0 1} alternate_b {1 0}}
    variable rail_cases [dict keys $rail_patterns]
    variable usage "usage: tclsh design/reset_study.tcl ?-candidates NAMES? ?-corners NAMES? ?-window CYCLES? ?-jobs N? ?-headers FOLDER? ?-ladder FILE? ?-work FOLDER? ?-out FILE? ?-run yes|no? ?-at CYCLES?"
}

# corner header

# a corner name with a suffix _mN is that corner with mismatch, seed N
proc reset_study::corner_spec {corner} {
    variable corners
    set seed ""
    if {![dict exists $corners $corner]} {
        if {![regexp {^(.+)_m([1-9][0-9]*)$} $corner -> base seed] ||
            ![dict exists $corners $base]} {
            error "unknown corner \"$corner\""
        }
        set corner $base
    }
    return [list {*}[dict get $corners $corner] $seed]
}

proc reset_study::header {folder corner} {
    lassign [corner_spec $corner] section temp seed
    set text [ratio::read_text [file join $folder $section.spice] "header"]
    if {![regexp -line {^\.param\s+vdd\s*=\s*(\S+)\s*$} $text -> vdd]} {
        error "header $section has no .param vdd"
    }
    if {$temp ne ""} {
        if {[regsub -line {^\.temp\s+\S+\s*$} $text ".temp $temp" text] != 1} {
            error "header $section has no single .temp line"
        }
    }
    if {$seed ne ""} {
        if {[regsub -line {^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$} $text \
                 ".param MC_MM_SWITCH=1" text] != 1 ||
            [regsub -line {^\.option\s+seed\s*=\s*\S+\s*$} $text \
                 ".option seed=$seed" text] != 1} {
            error "header $section has no single MC_MM_SWITCH or seed line"
        }
    }
    return [list $text [ratio::number $vdd "vdd of $section"]]
}

# ladder with the candidate's devices

proc reset_study::joined_lines {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $result]} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

# the extracted cxc_ladder without its reset devices, with n0 to n9 as ports
proc reset_study::core {text} {
    set body {}
    set ports {}
    set state before
    set reset_nodes {}
    foreach line [joined_lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        switch $state {
            before {
                if {$first eq ".subckt" && [lindex $fields 1] eq "cxc_ladder"} {
                    set ports [join [lrange $fields 2 end]]
                    set state inside
                }
            }
            inside {
                if {$first eq ".ends"} {
                    set state after
                    continue
                }
                if {[lsearch -glob $fields sky130_fd_pr__nfet_01v8_lvt] >= 0} {
                    lassign $fields name d g s b model
                    if {$model ne "sky130_fd_pr__nfet_01v8_lvt" || $g ne "rst" ||
                        $s ne "vcm" || $b ne "vss"} {
                        error "unexpected device in the ladder: $line"
                    }
                    lappend reset_nodes $d
                    continue
                }
                lappend body $line
            }
        }
    }
    if {$state ne "after"} {
        error "no complete subckt cxc_ladder in the ladder netlist"
    }
    set expected {n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 top rep}
    if {[lsort $reset_nodes] ne [lsort $expected]} {
        error "reset devices on [lsort $reset_nodes], expected one on each of $expected"
    }
    set all [join $body \n]
    foreach node {n0 n1 n2 n3 n4 n5 n6 n7 n8 n9} {
        if {![regexp "\\s${node}(\\s|\$)" $all]} {
            error "node $node is not in the ladder"
        }
    }
    return [list $ports [join [list \
        ".subckt reset_study_core $ports n0 n1 n2 n3 n4 n5 n6 n7 n8 n9" \
        {*}$body ".ends"] \n]]
}

# one kit device line, drain and source areas as drawn for one finger
proc reset_study::device {name d g s b w l} {
    set diffusion 0.29
    set area [expr {$w * $diffusion}]
    set perimeter [expr {2.0 * ($w + $diffusion)}]
    format "%s %s %s %s %s sky130_fd_pr__nfet_01v8_lvt w=%g l=%g ad=%g as=%g pd=%g ps=%g" \
        $name $d $g $s $b $w $l $area $area $perimeter $perimeter
}

proc reset_study::ladder {candidate core} {
    lassign $core ports core_text
    set spec [candidate_spec $candidate]
    lassign [dict get $spec reset] w l
    set stack [dict get $spec stack]
    set lines [list $core_text ".subckt reset_switch d g s b"]
    if {$stack == 1} {
        lappend lines [device xm d g s b $w $l]
    } else {
        set from d
        for {set k 1} {$k <= $stack} {incr k} {
            set to [expr {$k == $stack ? "s" : "m$k"}]
            lappend lines [device xm$k $from g $to b $w $l]
            set from $to
        }
    }
    lappend lines ".ends"
    set bridge [dict get $spec bridge]
    if {[llength $bridge]} {
        lappend lines ".subckt bridge_switch a g c b" \
            [device xm a g c b {*}$bridge] ".ends"
    }
    set nodes {n0 n1 n2 n3 n4 n5 n6 n7 n8 n9}
    lappend lines ".subckt cxc_ladder_nodes $ports $nodes" \
        "xcore $ports $nodes reset_study_core"
    foreach node [concat $nodes top rep] {
        if {$node ni [dict get $spec bare]} {
            lappend lines "xr$node $node rst vcm vss reset_switch"
        }
    }
    if {[llength $bridge]} {
        set upper [concat [lrange $nodes 1 end] top]
        foreach a $nodes c $upper {
            lappend lines "xb$a $a rst $c vss bridge_switch"
        }
    }
    lappend lines ".ends" ".subckt cxc_ladder $ports" \
        "xnodes $ports $nodes cxc_ladder_nodes" ".ends"
    return [join $lines \n]
}

proc reset_study::candidate_spec {candidate} {
    variable candidates
    if {![dict exists $candidates $candidate]} {
        error "unknown candidate \"$candidate\""
    }
    return [dict get $candidates $candidate]
}

# weights bench

proc reset_study::with_threads {body} {
    if {[regsub -line {^\.control\s*$} $body ".control\nset num_threads=1" body] != 1} {
        error "deck has no single .control line"
    }
    return $body
}

proc reset_study::deck {title header ladder_path body} {
    set lines [split [string trimright $body \n] \n]
    return [join [list $title $header ".include $ladder_path" \
                      {*}[lrange $lines 1 end]] \n]
}

proc reset_study::parse_weights {text what} {
    set weights {}
    for {set k 0} {$k <= 10} {incr k} {
        set found [regexp -all -inline -line "^w$k = (\\S+)\\s*\$" $text]
        if {[llength $found] != 2} {
            error "$what: w$k is not printed once"
        }
        lappend weights [ratio::number [lindex $found 1] "$what: w$k"]
    }
    return $weights
}

# calibration sequence, in cycles; plates are b0 to b10

proc reset_study::successive {weights bit direction} {
    # decisions of the bits below bit, as the comparator would take them
    set target [lindex $weights $bit]
    set sum 0.0
    set trials {}
    for {set j [expr {$bit - 1}]} {$j >= 0} {incr j -1} {
        set w [lindex $weights $j]
        set keep [expr {$sum + $w <= $target}]
        if {$keep} {
            set sum [expr {$sum + $w}]
        }
        lappend trials $j $keep
    }
    return $trials
}

proc reset_study::sequence {weights long} {
    set zero [lrepeat 11 0]
    set state(c) 1
    set state(plates) [list [list 0 $zero]]
    set state(windows) {}
    set state(force) {}

    set window {{name bits} {
        upvar state state long long
        lappend state(plates) [list $state(c) $bits]
        lappend state(windows) [list $name $state(c)]
        incr state(c) $long
    }}
    set step {{bits} {
        upvar state state
        lappend state(plates) [list $state(c) $bits]
        incr state(c)
    }}

    # offset trim and its check with the code held
    foreach name {trim trim_held} {
        apply $window $name $zero
        apply $step $zero
        apply $step $zero
    }
    # measurement, down then up for each bit
    for {set i 4} {$i <= 10} {incr i} {
        foreach direction {down up} {
            set bits $zero
            if {$direction eq "down"} {
                lset bits $i 1
            } else {
                for {set j 0} {$j < $i} {incr j} {
                    lset bits $j 1
                }
            }
            apply $window b${i}_$direction $bits
            lset bits $i [expr {1 - [lindex $bits $i]}]
            apply $step $bits
            set tried [expr {$direction eq "down" ? 1 : 0}]
            foreach {j keep} [successive $weights $i $direction] {
                lset bits $j $tried
                apply $step $bits
                if {!$keep} {
                    lset bits $j [expr {1 - $tried}]
                }
            }
            apply $step $bits
        }
    }
    # settled step of each bit, then a reset after the last
    for {set k 0} {$k <= 10} {incr k} {
        apply $window weights_b$k $zero
        set bits $zero
        lset bits $k 1
        apply $step $bits
        apply $step $bits
    }
    apply $window after_weights $zero
    apply $step $zero
    set calibration_end $state(c)

    # every node from a rail
    foreach {name pattern} $::reset_study::rail_patterns {
        lappend state(force) [list $state(c) $pattern]
        apply $step $zero
        apply $window $name $zero
        apply $step $zero
    }

    # lowest-node state: b10 measured upwards, b9 to b7 kept low, b6 on trial
    set bits [lreplace [lrepeat 11 1] 10 10 0]
    apply $window droop $bits
    lset bits 10 1
    apply $step $bits
    foreach j {9 8 7 6} {
        lset bits $j 0
        apply $step $bits
    }
    set droop_start $state(c)
    for {set k 0} {$k <= 11} {incr k} {
        apply $step $bits
    }
    return [dict create plates $state(plates) windows $state(windows) \
                force $state(force) end $state(c) droop_start $droop_start \
                calibration_end $calibration_end long $long]
}

proc reset_study::pwl {name node points} {
    set text "$name $node 0 pwl("
    set count 0
    foreach {t v} $points {
        if {$count % 4 == 0} {
            append text "\n+"
        }
        append text [format " %.10gn %.6g" [expr {$t * 1e9}] $v]
        incr count
    }
    return "$text)"
}

# a level change at cycle c starts its edge on the cycle boundary
proc reset_study::levels {changes value_of} {
    variable cycle
    variable edge
    set points {}
    set previous ""
    foreach change $changes {
        lassign $change c level
        set value [apply $value_of $level]
        if {$previous eq ""} {
            lappend points 0 $value
        } elseif {$value != $previous} {
            set t [expr {$c * $cycle}]
            lappend points $t $previous [expr {$t + $edge}] $value
        }
        set previous $value
    }
    return $points
}

proc reset_study::sources {sequence vdd} {
    variable cycle
    variable edge
    variable nodes
    set lines {}
    set long [dict get $sequence long]
    for {set k 0} {$k <= 10} {incr k} {
        set changes {}
        foreach change [dict get $sequence plates] {
            lassign $change c bits
            lappend changes [list $c [lindex $bits $k]]
        }
        lappend lines [pwl vd$k d$k [levels $changes [list {b} "expr {\$b * $vdd}"]]]
    }
    set changes {{0 0}}
    foreach window [dict get $sequence windows] {
        set c [lindex $window 1]
        lappend changes [list $c 1] [list [expr {$c + $long}] 0]
    }
    lappend lines [pwl vrst rst [levels $changes [list {b} "expr {\$b * $vdd}"]]]

    # force closes for the cycle before its window and opens as rst rises
    set points {0 0}
    set level_changes {}
    foreach force [dict get $sequence force] {
        lassign $force c pattern
        set t [expr {$c * $cycle}]
        set t_end [expr {($c + 1) * $cycle}]
        lappend points $t 0 [expr {$t + $edge}] 1 [expr {$t_end - $edge}] 1 $t_end 0
        lappend level_changes [list [expr {$c - 1}] $pattern]
    }
    lappend lines [pwl vforce force $points]
    foreach node $nodes index {0 1 2 3 4 5 6 7 8 9 10 11} {
        set changes {{0 0}}
        foreach change $level_changes {
            lassign $change c pattern
            lappend changes [list $c [lindex $pattern [expr {$index % 2}]]]
        }
        lappend lines [pwl vf$node f$node [levels $changes [list {b} "expr {\$b * $vdd}"]]]
    }
    set droop_start [expr {[dict get $sequence droop_start] * $cycle}]
    set conversion [expr {$::reset_study::conversion_cycles * $cycle}]
    lappend lines [format ".csparam tstep=%g" $cycle] \
        [format ".csparam tmax=%g" [expr {$cycle / 10.0}]] \
        [format ".csparam tstop=%g" [expr {[dict get $sequence end] * $cycle}]] \
        [format ".csparam droop_start=%g" $droop_start] \
        [format ".csparam droop_end=%g" [expr {$droop_start + $conversion}]]
    return [join $lines \n]
}

# results

proc reset_study::read_data {path} {
    variable nodes
    set text [ratio::read_text $path "data"]
    set lines [split [string trim $text] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set expected [concat time [lmap node [concat $nodes vcm] {string cat "v($node)"}]]
    if {$names ne $expected} {
        error "$path: columns are \"$names\", expected \"$expected\""
    }
    set columns [lrepeat [llength $names] {}]
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path: a row has [llength $fields] fields"
        }
        set index 0
        foreach field $fields {
            lset columns $index end+1 [ratio::number $field "$path: value"]
            incr index
        }
    }
    return [dict create {*}[join [lmap name $names column $columns {list $name $column}]]]
}

proc reset_study::evaluate {data sequence weights vdd droop} {
    variable cycle
    variable nodes
    set lsb [expr {$vdd * [tcl::mathop::+ {*}$weights] / 256.0}]
    set time [dict get $data time]
    set vcm [dict get $data v(vcm)]
    # the data are on the cycle grid
    foreach index {1 100} {
        if {abs([lindex $time $index] - $index * $cycle) > 1e-12} {
            error "data are not on the cycle grid"
        }
    }
    set long [dict get $sequence long]
    set result [dict create lsb_mv [expr {$lsb * 1e3}] vdd $vdd]
    variable rail_cases
    foreach group {calibration rails} {
        set windows {}
        foreach window [dict get $sequence windows] {
            if {([lindex $window 0] in $rail_cases) == ($group eq "rails")} {
                lappend windows $window
            }
        }
        foreach node $nodes {
            set v [dict get $data v($node)]
            set worst {}
            set where {}
            for {set n 1} {$n <= $long} {incr n} {
                set largest -1
                set name ""
                foreach window $windows {
                    lassign $window window_name c
                    set i [expr {$c + $n}]
                    set error [expr {abs([lindex $v $i] - [lindex $vcm $i]) / $lsb}]
                    if {$error > $largest} {
                        set largest $error
                        set name $window_name
                    }
                }
                lappend worst [format %.4g $largest]
                lappend where $name
            }
            dict set result residue $group $node $worst
            dict set result worst_window $group $node $where
        }
    }

    # lowest node with rst low, in the calibration and in the droop state
    set reset {}
    foreach window [dict get $sequence windows] {
        set c [lindex $window 1]
        for {set i $c} {$i <= $c + $long} {incr i} {
            dict set reset $i 1
        }
    }
    foreach force [dict get $sequence force] {
        set c [lindex $force 0]
        dict set reset $c 1
        dict set reset [expr {$c + 1}] 1
    }
    set end [dict get $sequence calibration_end]
    foreach {part from to} [list calibration 0 $end droop $end [expr {[llength $time] - 1}]] {
        set lowest 1e9
        set lowest_at {}
        foreach node [lrange $nodes 0 10] {
            set v [dict get $data v($node)]
            for {set i $from} {$i <= $to} {incr i} {
                if {![dict exists $reset $i] && [lindex $v $i] < $lowest} {
                    set lowest [lindex $v $i]
                    set lowest_at [list $node [expr {$i * $cycle * 1e9}]]
                }
            }
        }
        dict set result lowest $part [list $lowest {*}$lowest_at]
    }

    dict set result droop_lsb [expr {([dict get $droop end_top] - [dict get $droop top]) / $lsb}]
    foreach node [lrange $nodes 0 10] {
        dict set result droop_v $node [dict get $droop $node]
    }
    return $result
}

proc reset_study::parse_droop {text what} {
    set result {}
    foreach node {top n0 n1 n2 n3 n4 n5 n6 n7 n8 n9} {
        foreach {key name} [list droop_$node $node droop_end_$node end_$node] {
            set found [regexp -all -inline -line "^$key\\s*=\\s*(\\S+)" $text]
            if {[llength $found] != 2} {
                error "$what: $key is not printed once"
            }
            dict set result $name [ratio::number [lindex $found 1] "$what: $key"]
        }
    }
    return $result
}

proc reset_study::ngspice {folder deck} {
    set path [file join $folder [file rootname $deck].log]
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck > [file tail $path] 2>@1}]
    cd $here
    set text [ratio::read_text $path "ngspice log"]
    if {$status} {
        error "ngspice failed on $folder/$deck:\n[string range $text end-2000 end]"
    }
    if {[regexp -line {^.*(Error|error:|Timestep too small|doAnalyses).*$} $text line]} {
        error "ngspice reports in $folder/$deck: $line"
    }
    return $text
}

# one candidate at one corner
proc reset_study::job {candidate corner paths long} {
    variable root
    set folder [file join [dict get $paths work] $candidate $corner]
    file mkdir $folder
    lassign [header [dict get $paths headers] $corner] header_text vdd
    set core [core [ratio::read_text [dict get $paths ladder] "ladder"]]
    set ladder_path [file normalize [file join $folder ladder.spice]]
    set channel [open $ladder_path w]
    puts $channel [ladder $candidate $core]
    close $channel

    set body [with_threads [ratio::read_text [file join $root design reset_weights.sp] "weights deck"]]
    set channel [open [file join $folder weights.sp] w]
    puts $channel [deck "weights, $candidate at $corner" $header_text $ladder_path $body]
    close $channel
    set weights [parse_weights [ngspice $folder weights.sp] "weights at $corner"]

    set sequence [sequence $weights $long]
    set body [ratio::read_text [file join $root design reset_study.sp] "study deck"]
    set lines [split $body \n]
    set title "[lindex $lines 0], $candidate at $corner"
    set text [join [list $title $header_text ".include $ladder_path" \
                        [sources $sequence $vdd] {*}[lrange $lines 1 end]] \n]
    set channel [open [file join $folder reset_study.sp] w]
    puts $channel $text
    close $channel
    set log [ngspice $folder reset_study.sp]
    set droop [parse_droop $log "study at $corner"]
    set data [read_data [file join $folder reset_study.data]]
    set result [evaluate $data $sequence $weights $vdd $droop]
    dict set result weights $weights
    set ratios [ratio::ratios $weights]
    dict set result ratios $ratios
    dict set result long $long
    set channel [open [file join $folder result.txt] w]
    puts $channel $result
    close $channel
    return $result
}

# summary over corners: the shortest window that closes at top

proc reset_study::closing {residues} {
    variable limit_lsb
    set n [llength $residues]
    while {$n > 0 && [lindex $residues [expr {$n - 1}]] < $limit_lsb} {
        incr n -1
    }
    if {$n == [llength $residues]} {
        return ""
    }
    return [expr {$n + 1}]
}

proc reset_study::worst_closing {results corners group nodes} {
    set window 0
    foreach corner $corners {
        foreach node $nodes {
            set residues [dict get $results $corner residue $group $node]
            set n [closing $residues]
            if {$n eq ""} {
                return open
            }
            set window [expr {max($window, $n)}]
        }
    }
    return $window
}

proc reset_study::summary {candidate results {at ""}} {
    variable residue_corners
    variable droop_corners
    variable ratio_corners
    variable nodes
    foreach corner [concat $residue_corners $droop_corners $ratio_corners] {
        if {![dict exists $results $corner]} {
            error "$candidate has no result at $corner"
        }
    }
    set row [dict create candidate $candidate]
    foreach group {calibration rails} {
        dict set row window $group [worst_closing $results $residue_corners $group top]
        dict set row all_nodes $group [worst_closing $results $residue_corners $group $nodes]
    }
    set window 0
    foreach group {calibration rails} {
        set n [dict get $row window $group]
        if {$n eq "open"} {
            set window open
            break
        }
        set window [expr {max($window, $n)}]
    }
    if {$at ne ""} {
        set window $at
        dict set row fixed 1
    }
    dict set row window total $window
    set index [expr {$window eq "open" ? "end" : $window - 1}]
    foreach corner $residue_corners {
        foreach node $nodes {
            set largest 0
            foreach group {calibration rails} {
                set value [lindex [dict get $results $corner residue $group $node] $index]
                set largest [expr {max($largest, $value)}]
            }
            dict set row residue $corner $node $largest
        }
    }
    foreach corner $droop_corners {
        dict set row droop $corner [dict get $results $corner droop_lsb]
        dict set row lowest $corner [dict get $results $corner lowest]
    }
    foreach corner $ratio_corners {
        dict set row ratio $corner [ratio::extremes [dict get $results $corner ratios]]
    }
    return $row
}

proc reset_study::describe {candidate} {
    set spec [candidate_spec $candidate]
    lassign [dict get $spec reset] w l
    set text [format "lvt %g/%g" $w $l]
    if {[dict get $spec stack] > 1} {
        append text " x[dict get $spec stack] stacked"
    }
    set bridge [dict get $spec bridge]
    if {[llength $bridge]} {
        append text [format ", bridges lvt %g/%g" {*}$bridge]
    }
    if {[llength [dict get $spec bare]]} {
        append text ", none on [join [dict get $spec bare] {, }]"
    }
    return $text
}

proc reset_study::table {rows} {
    variable residue_corners
    variable droop_corners
    variable ratio_corners
    set window [ratio::window]
    set r_min [dict get $window r_min]
    set r_max [dict get $window r_max]
    set lines [list "# generated by design/reset_study.tcl from design/reset_study.sp" \
                   "# window: shortest reset window in 5 ns cycles after which top stays within 0.1 LSB of vcm" \
                   "# at ss, ss_cold, tt and ff, for the calibration transitions, the rail cases and both;" \
                   "# residue of top in LSB at that window; droop of top over 55 ns in LSB; ratio extremes" \
                   "# over the three locked corners and the smaller margin to the ratio window"]
    lappend lines [format "%-26s %-40s %5s %5s %5s %5s | %-9s %-9s %-9s %-9s | %-7s %-7s | %-7s %-7s %-8s" \
                       candidate device cal rails win nodes \
                       {*}$residue_corners {*}$droop_corners ratio_lo ratio_hi margin]
    foreach row $rows {
        set candidate [dict get $row candidate]
        set residues {}
        foreach corner $residue_corners {
            lappend residues [format %.3g [dict get $row residue $corner top]]
        }
        set droops {}
        foreach corner $droop_corners {
            lappend droops [format %.4f [dict get $row droop $corner]]
        }
        set low 1e9
        set high 0
        foreach corner $ratio_corners {
            lassign [dict get $row ratio $corner] a b
            set low [expr {min($low, $a)}]
            set high [expr {max($high, $b)}]
        }
        set margin [expr {min($low - $r_min, $r_max - $high)}]
        set all open
        if {"open" ni [dict values [dict get $row all_nodes]]} {
            set all [tcl::mathfunc::max {*}[dict values [dict get $row all_nodes]]]
        }
        set closing [list [dict get $row window calibration] [dict get $row window rails]]
        if {[dict exists $row fixed]} {
            set closing {- -}
            set all -
        }
        lappend lines [format "%-26s %-40s %5s %5s %5s %5s | %-9s %-9s %-9s %-9s | %-7s %-7s | %.5f %.5f %.5f" \
                           $candidate [describe $candidate] {*}$closing \
                           [dict get $row window total] $all \
                           {*}$residues {*}$droops $low $high $margin]
    }
    lappend lines "" "# residue of every node in LSB at the window in cycles, largest over both groups"
    foreach row $rows {
        foreach corner $residue_corners {
            set values {}
            dict for {node value} [dict get $row residue $corner] {
                lappend values "$node [format %.3g $value]"
            }
            lappend lines "[dict get $row candidate] [dict get $row window total] $corner: [join $values {, }]"
        }
    }
    lappend lines "" "# lowest node with rst low in the calibration and in the droop state: V, node, ns"
    foreach row $rows {
        if {[dict exists $row fixed]} {
            continue
        }
        foreach corner $droop_corners {
            set lowest [dict get $row lowest $corner]
            lappend lines [format "%s %s: calibration %s, droop %s" [dict get $row candidate] $corner \
                               [dict get $lowest calibration] [dict get $lowest droop]]
        }
    }
    return [join $lines \n]
}

proc reset_study::main {argv} {
    variable root
    variable script
    variable candidates
    variable corners
    variable usage
    variable fixed_windows
    if {[lindex $argv 0] eq "job"} {
        lassign $argv - candidate corner headers ladder work long
        job $candidate $corner [dict create headers $headers ladder $ladder work $work] $long
        return ""
    }
    set options [ratio::options $argv [dict create \
        candidates [dict keys $candidates] corners [dict keys $corners] \
        window 160 jobs 2 headers [file join $root build headers] \
        ladder [file join $root build extracted cxc_ladder.spice] \
        work [file join $root build reset_study] \
        out [file join $root design reset_study.txt] run yes at {}] $usage]
    set long [ratio::integer [dict get $options window] "window"]
    set jobs [ratio::integer [dict get $options jobs] "jobs"]
    set work [file normalize [dict get $options work]]
    set pending {}
    foreach candidate [dict get $options candidates] {
        candidate_spec $candidate
        foreach corner [dict get $options corners] {
            corner_spec $corner
            lappend pending [list $candidate $corner]
        }
    }
    if {[dict get $options run] ni {yes no}} {
        error "-run takes yes or no\n$usage"
    }
    if {[dict get $options run] eq "no"} {
        set pending {}
    }
    # a pool of ngspice jobs, each its own tclsh
    set running {}
    set failures {}
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < $jobs} {
            set pending [lassign $pending item]
            lassign $item candidate corner
            set command [list tclsh $script job $candidate $corner \
                             [file normalize [dict get $options headers]] \
                             [file normalize [dict get $options ladder]] $work $long]
            set channel [open "|$command 2>@1" r]
            dict set running $channel $item
        }
        set done ""
        while {$done eq ""} {
            foreach channel [dict keys $running] {
                if {[eof $channel]} {
                    set done $channel
                    break
                }
                fconfigure $channel -blocking 0
                read $channel
            }
            if {$done eq ""} {
                after 200
            }
        }
        set item [dict get $running $done]
        fconfigure $done -blocking 1
        if {[catch {close $done} message]} {
            lappend failures "$item: $message"
        }
        dict unset running $done
        puts stderr "done: $item"
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    # the table covers every candidate with results in the work folder
    variable residue_corners
    variable droop_corners
    variable ratio_corners
    set rows {}
    set spreads {}
    foreach candidate [dict keys $candidates] {
        set results {}
        foreach path [glob -nocomplain [file join $work $candidate * result.txt]] {
            set corner [file tail [file dirname $path]]
            dict set results $corner [ratio::read_text $path "result"]
        }
        set complete 1
        foreach corner [concat $residue_corners $droop_corners $ratio_corners] {
            if {![dict exists $results $corner]} {
                set complete 0
            }
        }
        if {!$complete} {
            continue
        }
        lappend rows [summary $candidate $results]
        set windows [dict get $options at]
        if {[dict exists $fixed_windows $candidate]} {
            lappend windows {*}[dict get $fixed_windows $candidate]
        }
        foreach at [lsort -integer -unique $windows] {
            lappend rows [summary $candidate $results [ratio::integer $at "window"]]
        }
        set spread {}
        dict for {corner result} $results {
            if {![regexp {^(.+)_m[0-9]+$} $corner -> base]} {
                continue
            }
            if {$base in $droop_corners} {
                dict lappend spread $base,droop [dict get $result droop_lsb]
            }
            if {$base ni $residue_corners} {
                continue
            }
            set window 0
            foreach group {calibration rails} {
                set n [closing [dict get $result residue $group top]]
                set window [expr {$n eq "" || $window eq "open" ? "open" : max($window, $n)}]
            }
            dict lappend spread $base,window $window
        }
        dict for {key values} $spread {
            lappend spreads [list $candidate {*}[split $key ,] $values]
        }
    }
    set text [table $rows]
    if {[llength $spreads]} {
        append text "\n\n# with mismatch: droop of top in LSB, and the window in cycles that closes at top;\n# samples, mean, least, largest"
        foreach spread $spreads {
            lassign $spread candidate base what values
            if {"open" in $values} {
                append text [format "\n%s %s %s: %d, open" $candidate $base $what [llength $values]]
                continue
            }
            set mean [expr {double([tcl::mathop::+ {*}$values]) / [llength $values]}]
            append text [format "\n%s %s %s: %d, %.4g, %.4g, %.4g" $candidate $base $what \
                             [llength $values] $mean [tcl::mathfunc::min {*}$values] \
                             [tcl::mathfunc::max {*}$values]]
        }
    }
    set channel [open [dict get $options out] w]
    puts $channel $text
    close $channel
    return $text
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch {reset_study::main $::argv} output]} {
        puts stderr "reset_study: $output"
        exit 1
    }
    if {$output ne ""} {
        puts $output
    }
}
