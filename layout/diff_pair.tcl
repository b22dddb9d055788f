# matched nfet pair of the comparator, one row in common centroid:
# dummy | a | b | a | dummy, a the inp device (drain dp), b the inn device
# (drain dn)
#
# each island is two fingers around a shared drain, so that every finger
# has the drain on one side and the island's end on the other.  Three met2
# lines run over the row, dp above, tail in the middle and dn below; the
# inp gates are joined above the row and the inn gates below it, every line
# as long as the active row, so that a's wiring above the centre line is
# the mirror of b's below it.  strongarm turns that line into its axis.

namespace eval diff_pair {
    variable island_gap 0.27
    variable tap_gap 0.4
    variable tap_w 0.42
}

# one device from the kit's generator with its diffusion's left edge at x
# and its centre at y; columns and gates are read from the generated cell
proc diff_pair::device {kind name x y width length fingers contacts} {
    set diff [dict get {nfet ndiff pfet pdiff} $kind]
    set gate [dict get {nfet nmos pfet pmos} $kind]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $width l $length nf $fingers \
        guard 0 full_metal 1 viagate 100 \
        topc [expr {$contacts ne "bottom"}] botc [expr {$contacts ne "top"}]
    set parent [cellname list window]
    select cell $name
    set cell [lindex [what -list] 2 0 1]
    delete
    load $cell -silent
    select top cell
    set boxes {}
    foreach layer [list $diff ${diff}c $gate] {
        select clear
        select area $layer
        dict set boxes $layer [lmap v [select bbox] {magic::i2u $v}]
    }
    select clear
    load $parent -silent

    lassign [dict get $boxes $diff] x1 y1 x2 y2
    set dx [expr {$x - $x1}]
    set dy [expr {$y - ($y1 + $y2) / 2.0}]
    iwacx::place $cell $name [format %.3f $dx] [format %.3f $dy]

    # contact columns and gates are evenly spaced
    lassign [dict get $boxes ${diff}c] c1 - c2
    set first [expr {$c1 + 0.085 + $dx}]
    set pitch [expr {($c2 - $c1 - 0.17) / $fingers}]
    set columns {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend columns [expr {$first + $pitch * $i}]
    }
    lassign [dict get $boxes $gate] g1
    set gates {}
    for {set i 0} {$i < $fingers} {incr i} {
        lappend gates [expr {$g1 + $length / 2.0 + $pitch * $i + $dx}]
    }
    set half [expr {($y2 - $y1) / 2.0}]
    return [dict create columns $columns gates $gates length $length \
                left [expr {$x1 + $dx}] right [expr {$x2 + $dx}] \
                bottom [expr {$y - $half}] top [expr {$y + $half}]]
}

# vertical p tap strip with met1 over it
proc diff_pair::tap {x y1 y2} {
    variable tap_w
    iwacx::tap psubdiff $x $y1 [expr {$x + $tap_w}] $y2
    iwacx::rect metal1 [expr {$x + 0.03}] $y1 [expr {$x + $tap_w - 0.03}] $y2
}

proc diff_pair::draw {name w l fingers} {
    variable island_gap
    variable tap_gap
    variable tap_w
    if {![string is integer -strict $fingers] || $fingers < 4 || $fingers % 4 != 0} {
        error "$name: $fingers fingers a side do not split into islands of two at both ends"
    }
    if {$w < 3.0} {
        error "$name: finger width $w leaves no room for three lines over the row"
    }
    set h [expr {$w / 2.0}]
    set yc [expr {$h + 1.0}]
    set cell_h [expr {2 * $yc}]
    iwacx::new_cell $name

    # islands
    set quarter [expr {$fingers / 4}]
    set order [concat dummy [lrepeat $quarter a] [lrepeat [expr {2 * $quarter}] b] [lrepeat $quarter a] dummy]
    set x [expr {0.14 + $tap_w + $tap_gap}]
    set islands {}
    set index 0
    foreach kind $order {
        if {$kind eq "dummy"} {
            set island [device nfet dummy_$index $x $yc $w $l 1 both]
        } else {
            set island [device nfet ${kind}_$index $x $yc $w $l 2 [dict get {a top b bottom} $kind]]
        }
        dict set island kind $kind
        lappend islands $island
        set x [expr {[dict get $island right] + $island_gap}]
        incr index
    }
    set x_tap [expr {$x - $island_gap + $tap_gap}]
    set cell_w [expr {$x_tap + $tap_w + 0.14}]

    # lines over the row: tail strap in the middle, drains above and below
    set strap [expr {$w / 5.0}]
    set drain_low [expr {$strap + 0.3}]
    set drain_high [expr {$h - 0.1}]
    set drain_y [expr {($drain_low + $drain_high) / 2.0}]
    set active [lrange $islands 1 end-1]
    set x1 [expr {[lindex [dict get [lindex $active 0] columns] 0] - 0.25}]
    set x2 [expr {[lindex [dict get [lindex $active end] columns] end] + 0.25}]
    iwacx::rect metal2 $x1 [expr {$yc + $drain_low}] $x2 [expr {$yc + $drain_high}]
    iwacx::rect metal2 $x1 [expr {$yc - $strap}] $x2 [expr {$yc + $strap}]
    iwacx::rect metal2 $x1 [expr {$yc - $drain_high}] $x2 [expr {$yc - $drain_low}]

    # tail columns: vias up the strap, neighbours joined in met1
    set vias [expr {int((2 * $strap - 0.5) / 0.5) + 1}]
    set top_column [expr {$h - 0.06}]
    set previous ""
    foreach island $active {
        lassign [dict get $island columns] left drain right
        foreach column [list $left $right] {
            for {set i 0} {$i < $vias} {incr i} {
                iwacx::via via1 $column [expr {$yc + 0.5 * ($i - ($vias - 1) / 2.0)}]
            }
        }
        if {$previous ne ""} {
            iwacx::rect metal1 [expr {$previous - 0.115}] [expr {$yc - $top_column}] \
                [expr {$left + 0.115}] [expr {$yc + $top_column}]
        }
        set previous $right
        set sign [dict get {a 1 b -1} [dict get $island kind]]
        iwacx::via via1 $drain [expr {$yc + $sign * $drain_y}]
    }

    # gate lines, inp above and inn below, both over the whole active row
    set first [lindex [dict get [lindex $active 0] gates] 0]
    set last [lindex [dict get [lindex $active end] gates] end]
    set g1 [expr {$first - $l / 2.0 + 0.02}]
    set g2 [expr {$last + $l / 2.0 - 0.02}]
    iwacx::rect metal1 $g1 [expr {$yc + $h + 0.16}] $g2 [expr {$yc + $h + 0.66}]
    iwacx::rect metal1 $g1 [expr {$yc - $h - 0.66}] $g2 [expr {$yc - $h - 0.16}]

    # dummies: columns and gate to vss, the outer column to the tap
    foreach island [list [lindex $islands 0] [lindex $islands end]] {
        lassign [dict get $island columns] c1 c2
        iwacx::rect metal1 [expr {$c1 - 0.115}] [expr {$yc + $h - 0.3}] [expr {$c2 + 0.115}] [expr {$yc + $h + 0.39}]
        iwacx::rect metal1 [expr {$c1 - 0.115}] [expr {$yc - $h - 0.39}] [expr {$c2 + 0.115}] [expr {$yc - $h + 0.3}]
    }
    set outer_left [lindex [dict get [lindex $islands 0] columns] 0]
    set outer_right [lindex [dict get [lindex $islands end] columns] end]
    iwacx::rect metal1 [expr {0.14 + $tap_w - 0.03}] [expr {$yc - $top_column}] \
        [expr {$outer_left + 0.115}] [expr {$yc + $top_column}]
    iwacx::rect metal1 [expr {$outer_right - 0.115}] [expr {$yc - $top_column}] \
        [expr {$x_tap + 0.03}] [expr {$yc + $top_column}]

    # substrate taps at both ends
    tap 0.14 0.3 [expr {$cell_h - 0.3}]
    tap $x_tap 0.3 [expr {$cell_h - 0.3}]

    # pins at the centre of the row
    set xm [expr {($first + $last) / 2.0}]
    iwacx::pin inp metal1 [expr {$xm - 0.25}] [expr {$yc + $h + 0.16}] [expr {$xm + 0.25}] [expr {$yc + $h + 0.66}]
    iwacx::pin inn metal1 [expr {$xm - 0.25}] [expr {$yc - $h - 0.66}] [expr {$xm + 0.25}] [expr {$yc - $h - 0.16}]
    iwacx::pin dp metal2 [expr {$xm - 0.25}] [expr {$yc + $drain_low}] [expr {$xm + 0.25}] [expr {$yc + $drain_high}]
    iwacx::pin dn metal2 [expr {$xm - 0.25}] [expr {$yc - $drain_high}] [expr {$xm + 0.25}] [expr {$yc - $drain_low}]
    iwacx::pin tail metal2 [expr {$xm - 0.25}] [expr {$yc - 0.25}] [expr {$xm + 0.25}] [expr {$yc + 0.25}]
    iwacx::pin vss metal1 0.17 [expr {$yc - 0.25}] [expr {0.14 + $tap_w - 0.03}] [expr {$yc + 0.25}]
    return [dict create width $cell_w height $cell_h axis $yc centre $xm lines [list $x1 $x2] \
                bar [expr {$h + 0.41}] drain [list $drain_low $drain_high] strap $strap]
}

proc diff_pair::main {} {
    draw diff_pair 4 0.5 8
}

# gates of a built pair, from magic's extraction of its flattened gds:
# one {x y gate source drain} per finger, x and y at the gate's centre
proc diff_pair::gates {gds dir} {
    if {![file exists $gds]} {
        error "no layout at $gds"
    }
    set cell [file rootname [file tail $gds]]
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "$gds holds no cell $cell"
    }
    load $cell -silent
    flatten ${cell}_flat
    load ${cell}_flat -silent
    file mkdir $dir
    set here [pwd]
    cd $dir
    try {
        extract no all
        extract all
        set channel [open ${cell}_flat.ext r]
        set text [read $channel]
        close $channel
    } finally {
        cd $here
    }
    if {![regexp -line {^scale \S+ \S+ (\S+)} $text -> scale]} {
        error "no scale in the extraction of $gds"
    }
    set unit [expr {$scale / 1.0e8}]
    set gates {}
    foreach line [split $text \n] {
        if {![regexp {^device \S+ sky130_fd_pr__nfet_01v8 (-?\d+) (-?\d+) \S+ \S+ l=(\d+) w=(\d+) "[^"]*" "([^"]*)" \S+ \S+ "([^"]*)" \S+ \S+ "([^"]*)"} \
                  $line -> x y l w gate source drain]} {
            continue
        }
        lappend gates [list [expr {($x + $l / 2.0) * $unit}] [expr {($y + $w / 2.0) * $unit}] $gate $source $drain]
    }
    if {[llength $gates] == 0} {
        error "no nfet in the extraction of $gds"
    }
    return $gates
}

# the centroids of the inp and inn gates must coincide within limit um,
# and a dummy with every terminal on vss must end the row on both sides;
# returns the distance between the centroids
proc diff_pair::check {gds dir {limit 0.005}} {
    set gates [lsort -real -index 0 [gates $gds $dir]]
    foreach end [list [lindex $gates 0] [lindex $gates end]] {
        lassign $end x - gate source drain
        if {[list $gate $source $drain] ne {vss vss vss}} {
            error "the row end at x = [format %.3f $x] um is a finger on $gate, not a dummy on vss"
        }
    }
    set centroids {}
    foreach net {inp inn} {
        set sx 0.0
        set sy 0.0
        set count 0
        foreach finger $gates {
            lassign $finger x y gate
            if {$gate eq $net} {
                set sx [expr {$sx + $x}]
                set sy [expr {$sy + $y}]
                incr count
            }
        }
        if {$count == 0} {
            error "no finger of $gds has its gate on $net"
        }
        lappend centroids [expr {$sx / $count}] [expr {$sy / $count}]
    }
    lassign $centroids xa ya xb yb
    set distance [expr {hypot($xa - $xb, $ya - $yb)}]
    if {$distance > $limit + 1e-9} {
        error "the inp and inn centroids are [format %.4f $distance] um apart, over $limit um"
    }
    return $distance
}
