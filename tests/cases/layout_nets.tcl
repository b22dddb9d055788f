# test case: draws a cell by the call in NETS_CALL, erases every layer in the
# box NETS_CUT (x1 y1 x2 y2 in um) when it is set, extracts the cell into
# NETS_DIR and prints its named nets and its count of devices and subcells
set layout [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] layout]
if {[catch {
    source [file join $layout common.tcl]
    foreach script [lsort [glob [file join $layout *.tcl]]] {
        if {[file tail $script] ni {build.tcl common.tcl}} {
            source $script
        }
    }
    set cell [eval $::env(NETS_CALL)]
    load $cell
    if {[info exists ::env(NETS_CUT)]} {
        lassign $::env(NETS_CUT) x1 y1 x2 y2
        box ${x1}um ${y1}um ${x2}um ${y2}um
        erase *
    }
    file mkdir $::env(NETS_DIR)
    cd $::env(NETS_DIR)
    select top cell
    extract no all
    extract all

    # an untied substrate is drawn as space and is no net of the cell
    set nets {}
    set devices 0
    set channel [open $cell.ext r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(node|substrate) "([^"]+)" \S+ \S+ \S+ \S+ (\S+)} $line -> kind name type]} {
            if {!($kind eq "substrate" && $type eq "space")} {
                lappend nets $name
            }
        } elseif {[regexp {^(device|fet|use) } $line]} {
            incr devices
        }
    }
    close $channel
    puts "result: [lsort $nets] $devices"
} message]} {
    puts stderr "error: $message"
    exit 1
}
exit 0
