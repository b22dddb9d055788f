# draws one cell and writes its gds, or with VIEW=lef writes the lef view
# of its built gds; run by make with CELL set
set here [file dirname [info script]]
if {[catch {
    source [file join $here common.tcl]
    iwacx::require_kit
    set cell $::env(CELL)
    foreach script [lsort [glob [file join $here *.tcl]]] {
        if {[file tail $script] ni {build.tcl common.tcl}} {
            source $script
        }
    }
    if {[info procs ${cell}::main] eq ""} {
        error "no layout script draws $cell"
    }
    if {[info exists ::env(VIEW)] && $::env(VIEW) eq "lef"} {
        iwacx::write_lef $cell
    } else {
        ${cell}::main
        iwacx::write $cell
    }
} message]} {
    puts stderr "error: $message"
    exit 1
}
exit 0
