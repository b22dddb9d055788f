# test case: copies a built diff_pair gds (FINGER_GDS) to FINGER_OUT, a
# flat cell named after that file, with the gate nearest x = FINGER_X um
# moved right by FINGER_DX um, or erased when FINGER_DX is "erase"
if {[catch {
    gds read $::env(FINGER_GDS)
    load diff_pair
    set cell [file rootname [file tail $::env(FINGER_OUT)]]
    flatten $cell
    load $cell
    select top cell
    lassign [lmap v [box values] {magic::i2u $v}] - y1 - y2
    set x $::env(FINGER_X)
    set y [expr {($y1 + $y2) / 2.0}]
    box ${x}um ${y}um ${x}um ${y}um
    select clear
    select chunk nmos
    lassign [lmap v [select bbox] {magic::i2u $v}] gx1 gy1 gx2 gy2
    if {$::env(FINGER_DX) eq "erase"} {
        box ${gx1}um ${gy1}um ${gx2}um ${gy2}um
        erase nmos
    } else {
        move e $::env(FINGER_DX)um
        box ${gx1}um ${gy1}um [expr {$gx1 + $::env(FINGER_DX)}]um ${gy2}um
        paint ndiff
    }
    select clear
    gds write $::env(FINGER_OUT)
    puts "result: $gx1 $gx2"
} message]} {
    puts stderr "error: $message"
    exit 1
}
exit 0
