source [file join [file dirname [file normalize [info script]]] metrics.tcl]

namespace eval loop {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable deck [file join $root bench loop.sp]
    variable model [file join $root build model cxc_sar.osdi]
}

proc loop::check_weights {weights what} {
    if {[llength $weights] != 11} {
        error "$what: 11 weights expected, got [llength $weights]"
    }
    foreach weight $weights {
        if {![string is double -strict $weight] || $weight <= 0.0} {
            error "$what: weight is not a positive number: \"$weight\""
        }
    }
}

proc loop::write_params {path analog digital noise seed {lowest 0} {truncate 0}} {
    variable model
    check_weights $analog "analog weights"
    check_weights $digital "digital weights"
    if {![string is double -strict $noise] || $noise < 0.0} {
        error "noise is not a number of at least 0 lsb: \"$noise\""
    }
    if {![string is integer -strict $seed] || $seed < 1} {
        error "seed is not a positive integer: \"$seed\""
    }
    if {$lowest ni {0 1 2} || $truncate ni {0 1}} {
        error "lowest bit must be 0 to 2 and truncate 0 or 1, got $lowest and $truncate"
    }
    if {![file exists $model]} {
        error "$model: no such file; make builds it"
    }
    set lines [list "* written by calib/loop.tcl" .control "pre_osdi $model" .endc \
                   ".option seed=$seed" ".param noise_lsb=[format %.9g $noise] lowest=$lowest truncate=$truncate"]
    foreach set {a d} weights [list $analog $digital] {
        set params {}
        for {set bit 0} {$bit <= 10} {incr bit} {
            lappend params "$set$bit=[format %.9g [lindex $weights $bit]]"
        }
        lappend lines ".param [join $params]"
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# ramp and sine through the model in folder, then the metrics of both
proc loop::run {folder analog digital noise seed {lowest 0} {truncate 0}} {
    variable deck
    write_params [file join $folder loop_params.sp] $analog $digital $noise $seed $lowest $truncate
    foreach name {ramp.txt sine.txt} {
        file delete [file join $folder $name]
    }
    set log [file join $folder loop.log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck > loop.log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice on the loop deck failed: $message (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^.*([Ee]rror|aborted).*$} $text line]} {
        error "loop deck: \"[string trim $line]\" (see $log)"
    }
    metrics::run [file join $folder ramp.txt] [file join $folder sine.txt]
}
