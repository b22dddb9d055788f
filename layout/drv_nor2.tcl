# 2-input nor driver: pfets in series with the b device on vdd, nfets in
# parallel; the device row and pins are those of drv_nand2

namespace eval drv_nor2 {}

proc drv_nor2::draw {name pwidth nwidth} {
    set row [drv_nand2::row $name $pwidth $nwidth]
    dict with row {}
    lassign [dict get $nb columns] vss_b y_nb
    lassign [dict get $na columns] y_na vss_a
    lassign [dict get $pa columns] y_p mid_a
    lassign [dict get $pb columns] mid_b vdd_x

    foreach column [list $y_nb $y_na $y_p] {
        iwacx::strap $column $y $half top
    }
    foreach column [list $vss_b $vss_a $mid_a $mid_b $vdd_x] {
        iwacx::strap $column $y $half bottom
    }
    iwacx::band $y_nb $x_y $y $half top
    iwacx::band $iwacx::rail_w $vss_a $y $half bottom
    iwacx::band $mid_a $mid_b $y $half bottom
    iwacx::band $vdd_x [expr {$cell_w - $iwacx::rail_w}] $y $half bottom
    return $name
}

proc drv_nor2::main {} {
    draw drv_nor2 1.68 0.42
}
