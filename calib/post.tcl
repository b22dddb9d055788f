source [file join [file dirname [file normalize [info script]]] bwe.tcl]
source [file join [file dirname [file normalize [info script]]] majority.tcl]
source [file join [file dirname [file normalize [info script]]] xcheck.tcl]
source [file join [file dirname [file normalize [info script]]] loop.tcl]

namespace eval post {
    variable figures {k_strobes trim_code w0_mv offset_mv trim_residue_mv reset_residue_mv
        strobe_noise_uv frozen_noise_uv top_noise_uv b4_range_w0 lowest_node_mv seed}
    variable usage "usage: tclsh calib/post.tcl ?FOLDER?   (default \$SIGNOFF_DIR)"
}

# the key and value lines of calib.txt, every figure once
proc post::read_figures {path} {
    variable figures
    set values [ratio::key_values $path "calib figures" $figures]
    foreach name $figures {
        if {![dict exists $values $name]} {
            error "$path: no $name"
        }
        dict set values $name [ratio::number [dict get $values $name] "$path: $name"]
    }
    return $values
}

# bit and weight lines of analog.txt, bits 0 to 10 in order
proc post::read_analog {path} {
    set weights {}
    foreach {number line} [ratio::data_lines $path "analog weights"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || [lindex $words 0] ne [llength $weights]} {
            error "$path line $number: expected bit [llength $weights] and its weight: \"$line\""
        }
        lappend weights [ratio::number [lindex $words 1] "$path line $number, w[llength $weights]"]
    }
    xcheck::weights $weights "$path"
}

# figures of one run; the budget comes first so that it stands when the engine stops
proc post::run {folder} {
    set figures [read_figures [file join $folder calib.txt]]
    set analog [read_analog [file join $folder analog.txt]]
    set w0 [dict get $figures w0_mv]
    if {$w0 <= 0.0} {
        error "w0_mv is not positive: $w0"
    }
    set range [expr {([tcl::mathop::+ {*}[lrange $analog 0 3]] - [lindex $analog 4]) / [lindex $analog 0]}]
    set trim [expr {[dict get $figures trim_residue_mv] / $w0}]
    set reset [expr {[dict get $figures reset_residue_mv] / $w0}]
    set frozen [expr {[dict get $figures frozen_noise_uv] / 1000.0 / $w0}]
    set strobe [expr {[dict get $figures strobe_noise_uv] / 1000.0 / $w0}]
    set count [dict get $figures k_strobes]
    set noise [majority::three_sigma_input $frozen $strobe [expr {int($count)}]]
    set headroom [majority::headroom $range $trim $reset $frozen $strobe [expr {int($count)}]]
    set lines {}
    lappend lines "budget in w0: range [format %.4f $range], trim residue [format %.4f $trim],\
        reset residue [format %.4f $reset], noise [format %.4f $noise]\
        (frozen [format %.4f $frozen] and strobe [format %.4f $strobe] rms, majority of [expr {int($count)}])"
    lappend lines "b4_headroom_w0 = [format %.6g $headroom]"
    lappend lines "trim_residue_w0 = [format %.6g $trim]"
    set code [dict get $figures trim_code]
    lappend lines "trim_code_margin = [format %g [expr {min($code, 127 - $code)}]]"
    puts [join $lines \n]
    set lines {}

    set decisions [bwe::read_decisions [file join $folder decisions.txt]]
    set result [bwe::solve $decisions]
    bwe::write [file join $folder weights.txt] $result [file join $folder decisions.txt]
    set digital [dict get $result lsb]
    set scaled [xcheck::analog_lsb $analog]
    lappend lines "r = [format %.9g [dict get $result r]]"
    for {set bit 0} {$bit <= 10} {incr bit} {
        lappend lines "digital_w${bit}_lsb = [format %.6g [lindex $digital $bit]]"
        lappend lines "analog_w${bit}_lsb = [format %.6g [lindex $scaled $bit]]"
    }
    lappend lines "ratio_error_pct = [format %.6g [xcheck::ratio_error [dict get $result r] $analog]]"
    lassign [xcheck::weight_error $digital $scaled] worst bit
    lappend lines "weight_error_lsb = [format %.6g $worst]"
    lappend lines "largest weight error at bit $bit"
    puts [join $lines \n]
    set lines {}

    # top and rep are both sampled at every release, so the loop takes their
    # difference, with the strobe noise added in power
    set noise [expr {hypot([dict get $figures frozen_noise_uv], [dict get $figures strobe_noise_uv])}]
    set lsb [expr {$w0 / [lindex $scaled 0]}]
    set seed [dict get $figures seed]
    if {$seed != round($seed) || $seed < 1} {
        error "seed is not a positive integer: $seed"
    }
    lappend lines "noise_uv = [format %.6g $noise]"
    lappend lines "lsb_mv = [format %.6g $lsb]"
    lappend lines "noise_lsb = [format %.6g [expr {$noise / 1000.0 / $lsb}]]"
    foreach {name value} [loop::run $folder $scaled $digital [expr {$noise / 1000.0 / $lsb}] [expr {int($seed)}]] {
        lappend lines "$name = $value"
    }
    puts [join $lines \n]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] > 1} {
        puts stderr $post::usage
        exit 2
    }
    if {[llength $argv] == 1} {
        set folder [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set folder $env(SIGNOFF_DIR)
    } else {
        puts stderr $post::usage
        exit 2
    }
    if {[catch {post::run $folder} message]} {
        puts stderr "calib post: $message"
        exit 1
    }
}
