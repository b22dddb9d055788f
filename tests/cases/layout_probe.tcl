# test case: runs one layout call in magic, given by the PROBE variable, with
# the design file taken from PROBE_ROOT when it is set
set layout [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] layout]
if {[catch {
    source [file join $layout common.tcl]
    foreach script [lsort [glob [file join $layout *.tcl]]] {
        if {[file tail $script] ni {build.tcl common.tcl}} {
            source $script
        }
    }
    if {[info exists ::env(PROBE_ROOT)]} {
        set iwacx::root $::env(PROBE_ROOT)
    }
    puts "result: [eval $::env(PROBE)]"
} message]} {
    puts stderr "error: $message"
    exit 1
}
exit 0
