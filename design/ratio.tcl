namespace eval ratio {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {tt ss ff}
    variable corner_files {tt nom ss high ff low}
    variable parasitic_keys {}
    foreach key {xc_plate c_plate cross vss} {
        set last [expr {$key in {xc_plate cross} ? 9 : 10}]
        for {set k 0} {$k <= $last} {incr k} {
            lappend parasitic_keys $key$k
        }
    }
    unset key last k
    variable thesis_x 2.464
    variable usage "usage: tclsh design/ratio.tcl ?-parasitic FILE? ?-device FILE? ?-load FILE? ?-design FILE? ?-tcl?"
}

# value checks

# Values are converted with scan because expr reads a leading zero as octal
# ("010" is 8).
proc ratio::number {value what} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "$what is not a number: \"$value\""
    }
    scan $value %g result
    if {$result == Inf || $result == -Inf} {
        error "$what is out of range: \"$value\""
    }
    return $result
}

proc ratio::integer {value what} {
    if {![regexp {^[-+]?[0-9]+$} $value]} {
        error "$what is not an integer: \"$value\""
    }
    scan $value %d result
    return $result
}

proc ratio::read_text {path what} {
    if {![file isfile $path]} {
        error "$what $path not found"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# design window, equations 5.8 to 5.19

proc ratio::window {{params {n 8 m 1 n_msb 1 r_msb 2 epsilon 0.05}}} {
    set keys {n m n_msb r_msb epsilon}
    if {[catch {dict size $params}]} {
        error "window parameters are not a dict: \"$params\""
    }
    foreach key [dict keys $params] {
        if {$key ni $keys} {
            error "unknown window parameter \"$key\""
        }
    }
    foreach key $keys {
        if {![dict exists $params $key]} {
            error "missing window parameter \"$key\""
        }
    }

    set n [integer [dict get $params n] "n"]
    set m [integer [dict get $params m] "m"]
    set n_msb [integer [dict get $params n_msb] "n_msb"]
    set r_msb [number [dict get $params r_msb] "r_msb"]
    set epsilon [number [dict get $params epsilon] "epsilon"]

    if {$n < 1} {
        error "n must be at least 1, got $n"
    }
    if {$m < 0} {
        error "m must not be negative, got $m"
    }
    if {$n_msb < 1 || $n_msb > $n} {
        error "n_msb must lie in 1 to n = $n, got $n_msb"
    }
    if {$m + $n - $n_msb < 1} {
        error "m + n - n_msb must be at least 1, so that one C-xC link remains"
    }
    if {$epsilon <= 0} {
        error "epsilon must be above 0, got $epsilon"
    }
    if {$r_msb <= 1} {
        error "r_msb must be above 1, got $r_msb"
    }

    set r_max [expr {(2.0 + 2.0 * $epsilon) / (1.0 + 2.0 * $epsilon)}]
    set r_min [expr {exp((($n - 1) * log(2.0) + (1 - $n_msb) * log($r_msb))
                         / double($m + $n - $n_msb))}]
    if {$r_min >= $r_max} {
        error [format "empty window: r_min %.6f is not below r_max %.6f" $r_min $r_max]
    }
    set r_nom [expr {($r_min + $r_max) / 2.0}]
    set r_geo [expr {sqrt($r_min * $r_max)}]
    if {$r_nom <= 1} {
        error [format "r_nom %.6f is not above 1, so no C-xC ratio fits" $r_nom]
    }
    set x [expr {((1.0 + 2.0 / ($r_nom - 1.0)) ** 2 - 1.0) / 4.0}]
    set cimp [expr {(sqrt(4.0 * $x + 1.0) - 1.0) / 2.0}]

    return [dict create r_max $r_max r_min $r_min r_nom $r_nom r_geo $r_geo \
                x $x cimp $cimp]
}

# MIM unit from the kit

proc ratio::kit_param {text name path} {
    set lines [regexp -all -inline -line "^\\s*\\.param\\s+$name\\s*=.*\$" $text]
    if {[llength $lines] == 0} {
        error "$path has no $name"
    }
    if {[llength $lines] > 1} {
        error "$path sets $name more than once"
    }
    set line [lindex $lines 0]

    # only the corner part in braces counts, the Monte Carlo tail is dropped
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set pattern "=\\s*\\{\\s*($number)\\s*(?:\\+\\s*corner_factor\\s*\\*\\s*($number)\\s*)?\\}"
    if {![regexp $pattern $line -> base delta]} {
        error "can't parse $name in $path: $line"
    }
    set value [number $base "$name in $path"]
    if {$delta ne ""} {
        set value [expr {$value + [number $delta "$name in $path"]}]
    }
    return $value
}

proc ratio::unit_ff {corner {w 4} {l 4} {folder ""}} {
    variable corner_files
    if {![dict exists $corner_files $corner]} {
        error "unknown corner \"$corner\", expected tt, ss or ff"
    }
    set w [number $w "unit width"]
    set l [number $l "unit length"]
    if {$w <= 0 || $l <= 0} {
        error "unit size must be positive, got $w x $l um"
    }

    if {$folder eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            error "PDK_ROOT is not set, so the MIM parameters of the kit can't be read"
        }
        set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    }
    set path [file join $folder parameters_cap_[dict get $corner_files $corner].spice]
    set text [read_text $path "kit parameter file"]

    set ca [kit_param $text sw_cap_mim_ca $path]
    set dw [expr {[kit_param $text sw_cap_mim_dw $path] * 1e6}]
    if {$ca <= 0} {
        error "sw_cap_mim_ca in $path is not positive: $ca"
    }
    if {$w + $dw <= 0 || $l + $dw <= 0} {
        error "unit of $w x $l um vanishes with dw = $dw um"
    }
    return [expr {$ca * ($w + $dw) * ($l + $dw) * 1e15}]
}

# extracted wiring parasitics

proc ratio::check_parasitic {par what} {
    variable parasitic_keys
    if {[catch {dict size $par}]} {
        error "$what is not a dict: \"$par\""
    }
    foreach key [dict keys $par] {
        if {$key ni $parasitic_keys} {
            error "$what has unknown key \"$key\""
        }
    }
    return [amounts $par $parasitic_keys $what]
}

# every key present, a number and not negative
proc ratio::amounts {values keys what} {
    set result {}
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "$what has no \"$key\""
        }
        set value [number [dict get $values $key] "$what, $key"]
        if {$value < 0} {
            error "$what, $key is negative: $value"
        }
        dict set result $key $value
    }
    return $result
}

# per-link table of a parasitic dict
proc ratio::parasitic_table {par} {
    set lines [list [format "  %4s %9s %9s %9s %9s" node xc_plate c_plate cross vss]]
    for {set k 0} {$k <= 10} {incr k} {
        set row [format "  %4d" $k]
        foreach key {xc_plate c_plate cross vss} {
            if {[dict exists $par $key$k]} {
                append row [format " %9.4f" [dict get $par $key$k]]
            } else {
                append row [format " %9s" -]
            }
        }
        lappend lines $row
    }
    return $lines
}

# -name value options over defaults
proc ratio::options {argv defaults usage} {
    set result $defaults
    while {[llength $argv]} {
        set argv [lassign $argv option]
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $defaults $name]} {
            error "unknown option \"$option\"\n$usage"
        }
        if {[llength $argv] == 0} {
            error "option $option needs a file name\n$usage"
        }
        set argv [lassign $argv value]
        dict set result $name $value
    }
    return $result
}

# line numbers and lines of a data file, without # comments and blank lines
proc ratio::data_lines {path what} {
    set text [read_text $path $what]
    set result {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line ne ""} {
            lappend result $line_number $line
        }
    }
    return $result
}

# "key value" lines with # comments, every key once
proc ratio::key_values {path what keys} {
    set result {}
    foreach {line_number line} [data_lines $path $what] {
        if {![regexp {^(\S+)\s+(\S+)$} $line -> key value]} {
            error "$path:$line_number: expected \"key value\", got \"$line\""
        }
        if {$key ni $keys} {
            error "$path:$line_number: unknown key \"$key\""
        }
        if {[dict exists $result $key]} {
            error "$path:$line_number: \"$key\" is given twice"
        }
        dict set result $key $value
    }
    return $result
}

proc ratio::parasitic {path} {
    variable parasitic_keys
    set par [key_values $path "parasitic file" $parasitic_keys]
    return [check_parasitic $par "parasitic file $path"]
}

# drain capacitance of the reset device on each node, in fF per corner
proc ratio::device {path} {
    variable corners
    set values [key_values $path "device file" $corners]
    return [amounts $values $corners "device file $path"]
}

# linear solve

# Gaussian elimination with partial pivoting. rhs holds one row per
# equation and one column per right-hand side, and the result has the same
# shape. Entries are made double first because expr divides integers as
# integers.
proc ratio::gauss {matrix rhs} {
    set size [llength $matrix]
    set count [llength [lindex $rhs 0]]
    set rows {}
    set scale 0.0
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        foreach value [concat [lindex $matrix $i] [lindex $rhs $i]] {
            lappend row [expr {double($value)}]
        }
        foreach value [lrange $row 0 $size-1] {
            set scale [expr {max($scale, abs($value))}]
        }
        lappend rows $row
    }
    set width [expr {$size + $count}]

    # elimination
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set i [expr {$col + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $rows $i $col]) > abs([lindex $rows $pivot $col])} {
                set pivot $i
            }
        }
        if {abs([lindex $rows $pivot $col]) <= 1e-12 * $scale} {
            error "ladder matrix is singular"
        }
        if {$pivot != $col} {
            set swap [lindex $rows $pivot]
            lset rows $pivot [lindex $rows $col]
            lset rows $col $swap
        }
        set top [lindex $rows $col]
        set diagonal [lindex $top $col]
        for {set i [expr {$col + 1}]} {$i < $size} {incr i} {
            set row [lindex $rows $i]
            set factor [expr {[lindex $row $col] / $diagonal}]
            if {$factor == 0} {
                continue
            }
            for {set j $col} {$j < $width} {incr j} {
                lset row $j [expr {[lindex $row $j] - $factor * [lindex $top $j]}]
            }
            lset rows $i $row
        }
    }

    # back substitution
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set row [lindex $rows $i]
        for {set r 0} {$r < $count} {incr r} {
            set sum [lindex $row [expr {$size + $r}]]
            for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
                set sum [expr {$sum - [lindex $row $j] * $solution($j,$r)}]
            }
            set solution($i,$r) [expr {$sum / [lindex $row $i]}]
        }
    }
    set result {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set r 0} {$r < $count} {incr r} {
            lappend row $solution($i,$r)
        }
        lappend result $row
    }
    return $result
}

# ladder

proc ratio::stamp {matrixName i j value} {
    upvar 1 $matrixName matrix
    lset matrix $i $i [expr {[lindex $matrix $i $i] + $value}]
    if {$j ne ""} {
        lset matrix $j $j [expr {[lindex $matrix $j $j] + $value}]
        lset matrix $i $j [expr {[lindex $matrix $i $j] - $value}]
        lset matrix $j $i [expr {[lindex $matrix $j $i] - $value}]
    }
}

# weights w0 to w10 at top for a unit MIM of unit fF and a reset device
# drain of device fF on every node. The driven nets p[k] are ground in the
# matrix, so wiring to p[k] loads node k and a bit step also injects
# through it. xc_plate and c_plate are per unit of their link, cross and
# vss are whole.
proc ratio::weights {a b term pairs par unit {device 0} {tuned {}} {load 0}} {
    set a [number $a "a"]
    set b [number $b "b"]
    set term [number $term "term"]
    set pairs [integer $pairs "pairs"]
    set unit [number $unit "unit capacitance"]
    set device [number $device "device capacitance"]
    if {$a <= 0 || $b <= 0} {
        error "a and b must be positive, got a $a b $b"
    }
    if {$term < 0 || $pairs < 0} {
        error "term and pairs must not be negative, got term $term pairs $pairs"
    }
    if {$unit <= 0} {
        error "unit capacitance must be positive, got $unit"
    }
    if {$device < 0} {
        error "device capacitance must not be negative, got $device"
    }
    set par [check_parasitic $par "parasitics"]
    set tuned [check_tuned $tuned $b]
    set load [check_load $load]

    set last 10
    set size [expr {$last + 1 + $pairs}]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set rhs [lrepeat $size [lrepeat [expr {$last + 1}] 0.0]]

    # shunt C, wiring to ground, the device, and one right-hand side per bit
    for {set k 0} {$k <= $last} {incr k} {
        set shunt [expr {$a * ($unit + [dict get $par c_plate$k])}]
        stamp matrix $k "" [expr {$shunt + [dict get $par vss$k] + $device}]
        lset rhs $k $k $shunt
    }

    # series xC, and the wiring from p[k] to node k + 1; a tuned link has
    # its whole units and one fine unit, each with the link's plate wiring
    for {set k 0} {$k < $last} {incr k} {
        set next [expr {$k + 1}]
        set plate [dict get $par xc_plate$k]
        if {[dict exists $tuned $k]} {
            lassign [dict get $tuned $k] whole fine count
            set series [expr {$whole * ($unit + $plate) + $fine + $count * $plate}]
        } else {
            set series [expr {$b * ($unit + $plate)}]
        }
        stamp matrix $k $next $series
        set cross [dict get $par cross$k]
        stamp matrix $next "" $cross
        lset rhs $next $k $cross
    }

    # termination, parallel units then series pairs
    stamp matrix 0 "" [expr {$term * $unit}]
    for {set p 0} {$p < $pairs} {incr p} {
        set mid [expr {$last + 1 + $p}]
        stamp matrix 0 $mid $unit
        stamp matrix $mid "" $unit
    }

    # the comparator's load on top depends on the step of top, so each bit
    # is solved again with the load at its own weight until it holds
    set loaded $matrix
    stamp loaded $last "" [load_at $load 0.0]
    set weights [lindex [gauss $loaded $rhs] $last]
    if {[llength $load] == 1} {
        return $weights
    }
    set result {}
    for {set k 0} {$k <= $last} {incr k} {
        set column [lmap row $rhs {lindex $row $k}]
        set column [lmap value $column {list $value}]
        set weight [lindex $weights $k]
        for {set pass 0} {$pass < 4} {incr pass} {
            set loaded $matrix
            stamp loaded $last "" [load_at $load $weight]
            set weight [lindex [gauss $loaded $column] $last 0]
        }
        lappend result $weight
    }
    return $result
}

# a load on top: one capacitance in fF, or rows {step fF} with rising steps
# in units of vref
proc ratio::check_load {load} {
    if {[llength $load] == 1 && [llength [lindex $load 0]] == 1} {
        set value [number $load "top load"]
        if {$value < 0} {
            error "top load must not be negative, got $value"
        }
        return [list $value]
    }
    set result {}
    foreach row $load {
        if {[llength $row] != 2} {
            error "top load row \"$row\" is not a step and a capacitance"
        }
        lassign $row step value
        set step [number $step "top load step"]
        set value [number $value "top load at step $step"]
        if {$value < 0} {
            error "top load at step $step is negative: $value"
        }
        if {[llength $result] && $step <= [lindex $result end 0]} {
            error "top load step $step does not rise"
        }
        lappend result [list $step $value]
    }
    if {[llength $result] < 2} {
        error "a top load table needs at least two rows"
    }
    return $result
}

# linear between rows, held at the ends
proc ratio::load_at {load step} {
    if {[llength $load] == 1} {
        return [lindex $load 0]
    }
    set step [expr {abs($step)}]
    if {$step <= [lindex $load 0 0]} {
        return [lindex $load 0 1]
    }
    foreach row [lrange $load 1 end] previous [lrange $load 0 end-1] {
        lassign $previous x0 y0
        lassign $row x1 y1
        if {$step <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($step - $x0) / ($x1 - $x0)}]
        }
    }
    return [lindex $load end 1]
}

# design/load.txt: "corner step fF" rows, at least two a corner
proc ratio::load_table {path} {
    variable corners
    set rows {}
    foreach {line_number line} [data_lines $path "load file"] {
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)$} $line -> corner step value]} {
            error "$path:$line_number: expected \"corner step capacitance\", got \"$line\""
        }
        if {$corner ni $corners} {
            error "$path:$line_number: unknown corner \"$corner\""
        }
        dict lappend rows $corner [list $step $value]
    }
    set result {}
    foreach corner $corners {
        if {![dict exists $rows $corner]} {
            error "$path has no rows for $corner"
        }
        if {[catch {check_load [dict get $rows $corner]} message]} {
            error "$path, $corner: $message"
        }
        dict set result $corner [check_load [dict get $rows $corner]]
    }
    return $result
}

# tuned: link index to {whole units, fine capacitance in fF, fine units}
proc ratio::check_tuned {tuned b} {
    if {[catch {dict size $tuned}]} {
        error "tuned links are not a dict: \"$tuned\""
    }
    set result {}
    dict for {k value} $tuned {
        set k [integer $k "tuned link"]
        if {$k < 0 || $k > 9} {
            error "tuned link $k is not a link from 0 to 9"
        }
        if {[llength $value] != 3} {
            error "tuned link $k needs whole units, fine capacitance and fine units, got \"$value\""
        }
        lassign $value whole fine count
        set whole [integer $whole "tuned link $k, whole units"]
        set fine [number $fine "tuned link $k, fine capacitance"]
        set count [integer $count "tuned link $k, fine units"]
        if {$count < 1 || $whole < 1 || $whole + $count > $b} {
            error "tuned link $k has $whole whole and $count fine units, which must fit $b"
        }
        if {$fine <= 0} {
            error "tuned link $k has a fine capacitance of $fine fF"
        }
        dict set result $k [list $whole $fine $count]
    }
    return $result
}

# the design's fine units in fF at a corner, for ratio::weights
proc ratio::tuned_ff {design corner {folder ""}} {
    set result {}
    dict for {k value} [dict get $design tuned] {
        set fine 0.0
        foreach size [lrange $value 1 end] {
            set fine [expr {$fine + [unit_ff $corner {*}$size $folder]}]
        }
        dict set result $k [list [lindex $value 0] $fine [expr {[llength $value] - 1}]]
    }
    return $result
}

proc ratio::ladder {a b term pairs par corner {device 0} {w 4} {l 4} {folder ""} {tuned {}} {load 0}} {
    return [weights $a $b $term $pairs $par [unit_ff $corner $w $l $folder] $device $tuned $load]
}

# range of the measurement of b4 by b0 to b3, in w0
proc ratio::b4_range {weights} {
    if {[llength $weights] < 5} {
        error "need w0 to w4, got [llength $weights] weights"
    }
    lassign [lmap value [lrange $weights 0 4] {number $value "weight"}] w0 w1 w2 w3 w4
    if {$w0 <= 0} {
        error "w0 is not positive: $w0"
    }
    return [expr {($w0 + $w1 + $w2 + $w3 - $w4) / $w0}]
}

proc ratio::ratios {weights} {
    if {[llength $weights] < 2} {
        error "need at least two weights, got [llength $weights]"
    }
    set result {}
    set previous [number [lindex $weights 0] "w0"]
    for {set k 1} {$k < [llength $weights]} {incr k} {
        set weight [number [lindex $weights $k] "w$k"]
        if {$previous == 0} {
            error "w[expr {$k - 1}] is zero"
        }
        lappend result [expr {$weight / $previous}]
        set previous $weight
    }
    return $result
}

proc ratio::extremes {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set low [number [lindex $values 0] "value"]
    set high $low
    foreach value $values {
        set value [number $value "value"]
        if {$value < $low} {
            set low $value
        }
        if {$value > $high} {
            set high $value
        }
    }
    return [list $low $high]
}

# command line

# The design file is sourced in its own interpreter so that it can't
# redefine anything here.
proc ratio::design {path} {
    if {![file isfile $path]} {
        error "design file $path not found"
    }
    set child [interp create]
    try {
        $child eval [list source $path]
        set design {}
        foreach key {a b term pairs rep unit_w unit_l} {
            if {![$child eval [list info exists ::ladder($key)]]} {
                error "$path does not set ladder($key)"
            }
            dict set design $key [$child eval [list set ::ladder($key)]]
        }
        set child_tuned {}
        if {[$child eval {info exists ::ladder(tuned)}]} {
            set child_tuned [$child eval {set ::ladder(tuned)}]
        }
    } finally {
        interp delete $child
    }

    foreach key {a b term pairs rep} {
        dict set design $key [integer [dict get $design $key] "$path: ladder($key)"]
    }
    foreach key {unit_w unit_l} {
        dict set design $key [number [dict get $design $key] "$path: ladder($key)"]
    }
    dict set design tuned [design_tuned $child_tuned $design $path]
    dict with design {
        if {$a < 1 || $b < 1} {
            error "$path: a and b must be at least one unit, got a $a b $b"
        }
        if {$term < 0 || $pairs < 0 || $rep < 0} {
            error "$path: term, pairs and rep must not be negative, got term $term pairs $pairs rep $rep"
        }
        if {$unit_w <= 0 || $unit_l <= 0} {
            error "$path: unit size must be positive, got $unit_w x $unit_l um"
        }
    }
    return $design
}

# ladder(tuned): link index to {whole units, {w l} of each fine unit}; a
# fine unit is a MIM from 2 um to the unit's size in its own slot
proc ratio::design_tuned {tuned design path} {
    if {[catch {dict size $tuned}]} {
        error "$path: ladder(tuned) is not a dict: \"$tuned\""
    }
    set b [integer [dict get $design b] "$path: ladder(b)"]
    set unit_w [number [dict get $design unit_w] "$path: ladder(unit_w)"]
    set unit_l [number [dict get $design unit_l] "$path: ladder(unit_l)"]
    set result {}
    dict for {k value} $tuned {
        set k [integer $k "$path: tuned link"]
        if {$k < 0 || $k > 9} {
            error "$path: tuned link $k is not a link from 0 to 9"
        }
        if {[llength $value] < 2} {
            error "$path: tuned link $k needs whole units and at least one fine unit, got \"$value\""
        }
        set whole [integer [lindex $value 0] "$path: tuned link $k, whole units"]
        set sizes {}
        foreach size [lrange $value 1 end] {
            if {[llength $size] != 2} {
                error "$path: tuned link $k has a fine unit \"$size\", expected w and l"
            }
            lassign $size w l
            set w [number $w "$path: tuned link $k, fine w"]
            set l [number $l "$path: tuned link $k, fine l"]
            if {$w < 2.0 || $l < 2.0 || $w > $unit_w || $l > $unit_l} {
                error "$path: tuned link $k has a fine unit of $w x $l um, outside 2 um to the unit"
            }
            # centred in its slot on the 5 nm grid, which a 10 nm size keeps
            foreach value [list $w $l] {
                if {abs($value * 100.0 - round($value * 100.0)) > 1e-6} {
                    error "$path: tuned link $k has a fine unit of $w x $l um, off the 10 nm grid"
                }
            }
            lappend sizes [list $w $l]
        }
        if {$whole < 1 || $whole + [llength $sizes] > $b} {
            error "$path: tuned link $k has $whole whole and [llength $sizes] fine units, which must fit $b"
        }
        dict set result $k [list $whole {*}$sizes]
    }
    return $result
}

proc ratio::report {params window design par units devices results paths {all_weights {}} {loads {}}} {
    variable corners
    variable thesis_x
    set lines {}
    dict with window {}

    lappend lines "window, [join $params { }]"
    lappend lines [format "  %-9s %10.6f   eq 5.8" r_max $r_max]
    lappend lines [format "  %-9s %10.6f   eq 5.13" r_min $r_min]
    lappend lines [format "  %-9s %10.6f   eq 5.14" r_nom $r_nom]
    lappend lines [format "  %-9s %10.6f   eq 5.15" r_geo $r_geo]
    lappend lines [format "  %-9s %10.6f   eq 5.18" C_imp/C $cimp]
    lappend lines [format "  %-9s %10.6f   eq 5.19, thesis %.3f, difference %+.6f" \
                       x $x $thesis_x [expr {$x - $thesis_x}]]
    lappend lines ""

    lappend lines "design [dict get $paths design]"
    lappend lines [format "  a %d  b %d  term %d  pairs %d  unit %g x %g um" \
                       [dict get $design a] [dict get $design b] \
                       [dict get $design term] [dict get $design pairs] \
                       [dict get $design unit_w] [dict get $design unit_l]]
    if {[dict exists $design tuned]} {
        dict for {k value} [dict get $design tuned] {
            set fine [lmap size [lrange $value 1 end] {format "%g x %g um" {*}$size}]
            lappend lines [format "  link %d  xc of %d units and fine units of %s" \
                               $k [lindex $value 0] [join $fine ", "]]
        }
    }
    set named [list "unit MIM" $units "reset drain" $devices]
    if {[dict size $loads]} {
        set small {}
        foreach corner $corners {
            dict set small $corner [load_at [dict get $loads $corner] 0.0]
        }
        lappend named "top load" $small
    }
    foreach {name values} $named {
        set text [format "  %-11s" $name]
        foreach corner $corners {
            append text [format "  %s %.3f fF" $corner [dict get $values $corner]]
        }
        lappend lines $text
    }
    lappend lines "device [dict get $paths device]"
    if {[dict exists $paths load]} {
        lappend lines "load [dict get $paths load], the comparator in reset, at a small step of top"
    }
    lappend lines "parasitic [dict get $paths parasitic], fF, xc_plate and c_plate per unit"
    lappend lines {*}[parasitic_table $par] ""

    # per link
    lappend lines [format "%4s %10s %10s %10s %10s %9s %9s" \
                       link tt ss ff centre offset% spread%]
    for {set k 0} {$k < 10} {incr k} {
        set row {}
        foreach corner $corners {
            lappend row [lindex [dict get $results $corner] $k]
        }
        lassign $row tt ss ff
        lassign [extremes $row] low high
        set centre [expr {($ss + $ff) / 2.0}]
        lappend lines [format "%4d %10.6f %10.6f %10.6f %10.6f %+9.3f %9.3f" \
                           [expr {$k + 1}] $tt $ss $ff $centre \
                           [expr {100.0 * ($centre - $r_nom) / $r_nom}] \
                           [expr {100.0 * ($high - $low) / $r_nom}]]
    }
    lappend lines ""

    # per corner, a negative margin is outside the window
    lappend lines [format "%6s %10s %10s %11s %11s  %s" \
                       corner min max min-r_min r_max-max window]
    foreach corner $corners {
        lassign [extremes [dict get $results $corner]] low high
        set below [expr {$low - $r_min}]
        set above [expr {$r_max - $high}]
        set verdict [expr {$below >= 0 && $above >= 0 ? "inside" : "outside"}]
        lappend lines [format "%6s %10.6f %10.6f %+11.6f %+11.6f  %s" \
                           $corner $low $high $below $above $verdict]
    }

    # b4 measured by b0 to b3, against the 0.70 w0 of the design
    if {[dict size $all_weights]} {
        lappend lines "" [format "%6s %10s" corner b4_range]
        foreach corner $corners {
            lappend lines [format "%6s %10.4f w0" $corner [b4_range [dict get $all_weights $corner]]]
        }
    }
    return [join $lines \n]
}

proc ratio::main {argv} {
    variable root
    variable corners
    variable usage

    set paths [dict create \
                   parasitic [file join $root build ratio parasitic.txt] \
                   device [file join $root design device.txt] \
                   load [file join $root design load.txt] \
                   design [file join $root design ladder.tcl]]
    set tcl_mode 0
    while {[llength $argv]} {
        set argv [lassign $argv option]
        switch -- $option {
            -parasitic - -device - -load - -design {
                if {[llength $argv] == 0} {
                    error "option $option needs a file name\n$usage"
                }
                set argv [lassign $argv value]
                dict set paths [string range $option 1 end] $value
            }
            -tcl {
                set tcl_mode 1
            }
            default {
                error "unknown option \"$option\"\n$usage"
            }
        }
    }

    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the MIM parameters of the kit can't be read"
    }
    info default window params params
    set window [window $params]
    set design [design [dict get $paths design]]
    set par [parasitic [dict get $paths parasitic]]
    set devices [device [dict get $paths device]]
    set loads [load_table [dict get $paths load]]

    set units {}
    set results {}
    set all_weights {}
    foreach corner $corners {
        set unit [unit_ff $corner [dict get $design unit_w] [dict get $design unit_l]]
        dict set units $corner $unit
        set weights [weights [dict get $design a] [dict get $design b] \
                         [dict get $design term] [dict get $design pairs] $par $unit \
                         [dict get $devices $corner] [tuned_ff $design $corner] \
                         [dict get $loads $corner]]
        dict set all_weights $corner $weights
        dict set results $corner [ratios $weights]
    }

    if {$tcl_mode} {
        return [dict merge $results \
                    [dict create r_min [dict get $window r_min] r_max [dict get $window r_max] \
                         weights $all_weights]]
    }
    return [report $params $window $design $par $units $devices $results $paths $all_weights $loads]
}

if {[info exists ::argv0] && [info script] eq $::argv0} {
    if {[catch {ratio::main $::argv} output]} {
        puts stderr "ratio: $output"
        exit 1
    }
    puts $output
}
