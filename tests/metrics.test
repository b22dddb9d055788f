package require tcltest 2.5
namespace import tcltest::test
tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root calib loop.tcl]
source [file join $root design ratio.tcl]

trace add execution tcltest::cleanupTests enter \
    [list apply {args {set ::failed $::tcltest::numTests(Failed)}}]
trace add execution tcltest::cleanupTests leave \
    [list apply {args {if {$::failed > 0} {exit 1}}}]

set work [file join $root build tests metrics]
file delete -force $work
file mkdir $work
set limits [metrics::limits [file join $root signoff cxdac.limits.toml]]
set window [ratio::window]

# ideal ladder at ratio r, scaled so that b2 to b10 give 255
proc ideal {r} {
    set weights {}
    for {set bit 0} {$bit <= 10} {incr bit} {
        lappend weights [expr {$r ** $bit}]
    }
    set scale [expr {255.0 / [tcl::mathop::+ {*}[lrange $weights 2 end]]}]
    lmap weight $weights {expr {$weight * $scale}}
}

proc folder {name} {
    set path [file join $::work $name]
    file mkdir $path
    return $path
}

proc run_loop {name analog digital {noise 0.0} {lowest 0} {truncate 0}} {
    loop::run [folder $name] $analog $digital $noise 1 $lowest $truncate
}

proc figure {figures name} {
    format %.3f [dict get $figures $name]
}

# a ramp file of wrdata form from inputs and codes
proc write_ramp {path inputs codes} {
    set channel [open $path w]
    puts $channel " v-sweep v(ramp_in) v(ramp_code)"
    set index 0
    foreach input $inputs code $codes {
        puts $channel [format " %.12e %.12e %.12e" $index $input $code]
        incr index
    }
    close $channel
    return $path
}

proc ramp_inputs {} {
    lmap index [lsearch -all [lrepeat 65536 0] 0] {expr {$index * 255.0 / 65535}}
}

proc quantize {inputs} {
    lmap input $inputs {expr {min(255, max(0, int(floor($input + 0.5))))}}
}

proc sine_codes {amplitude} {
    set codes {}
    for {set k 0} {$k < 4096} {incr k} {
        lappend codes [expr {min(255, max(0, int(floor(127.5 + $amplitude * sin(2.0 * acos(-1.0) * 401 * $k / 4096.0) + 0.5))))}]
    }
    return $codes
}

# thesis floor and the eleven-bit conversion

# the thesis does not say how its code is formed; a truncated sum reproduces its floor,
# a rounded one gives the figures of the first review and misses the floor by 0.07 lsb
test metrics-1.1 {nine bits truncated with perfect weights at r_nom reproduce the thesis floor of -0.99 and +0.93 lsb} -body {
    set figures [run_loop thesis [ideal [dict get $window r_nom]] [ideal [dict get $window r_nom]] 0.0 2 1]
    list [expr {abs([dict get $figures inl_min_lsb] + 0.99) <= 0.05}] [expr {abs([dict get $figures inl_max_lsb] - 0.93) <= 0.05}] \
        [figure $figures inl_min_lsb] [figure $figures inl_max_lsb]
} -result {1 1 -0.949 0.908}

test metrics-1.2 {nine bits rounded give the floor of the first review, -0.92 and +0.87 lsb} -body {
    set figures [run_loop thesis_rounded [ideal [dict get $window r_nom]] [ideal [dict get $window r_nom]] 0.0 2 0]
    list [figure $figures inl_min_lsb] [figure $figures inl_max_lsb]
} -result {-0.921 0.874}

foreach {case key} {1 r_min 2 r_nom 3 r_max} {
    test metrics-2.$case "eleven bits with perfect weights at $key stay within 0.7 lsb" -body {
        set figures [run_loop eleven_$key [ideal [dict get $window $key]] [ideal [dict get $window $key]]]
        list [expr {[dict get $figures inl_max_lsb] <= 0.7 && [dict get $figures inl_min_lsb] >= -0.7}] \
            [dict get $figures missing_codes] [metrics::misses $figures $limits]
    } -result {1 0 {}}
}

test metrics-2.4 {a digital b10 weight 3 lsb high with the analog weights right fails the inl row} -body {
    set analog [ideal [dict get $window r_nom]]
    set digital [lreplace $analog 10 10 [expr {[lindex $analog 10] + 3.0}]]
    set figures [run_loop b10_high $analog $digital]
    list [expr {[dict get $figures inl_max_lsb] > 1.0 || [dict get $figures inl_min_lsb] < -1.0}] \
        [expr {"inl_max" in [metrics::misses $figures $limits] || "inl_min" in [metrics::misses $figures $limits]}]
} -result {1 1}

test metrics-2.5 {code 255 comes from the clipped sum at the top of the eleven-bit ramp} -body {
    lassign [metrics::read_ramp [file join $work eleven_r_nom ramp.txt]] inputs codes
    set count [llength [lsearch -all $codes 255]]
    list [expr {$count > 1}] [metrics::missing $codes]
} -result {1 0}

test metrics-2.6 {the nine-bit conversion never reaches 255, and the count of missing codes shows it} -body {
    lassign [metrics::read_ramp [file join $work thesis_rounded ramp.txt]] inputs codes
    list [lsearch -all $codes 255] [metrics::missing $codes]
} -result {{} 1}

# enob

test metrics-3.1 {an ideal quantizer of a full-scale sine gives 7.99 bit} -body {
    expr {abs([metrics::enob [sine_codes 128] 401] - 7.99) <= 0.02}
} -result 1

# the quantization noise of one amplitude differs from 1/12 lsb^2 by a few percent,
# so the hand value holds to 0.03 bit; an enob referred to full scale would lose nothing
test metrics-3.2 {at -0.5 dBFS the ideal quantizer loses 0.5 dB, 0.083 bit} -body {
    set full [metrics::enob [sine_codes 128] 401]
    set low [metrics::enob [sine_codes [expr {128 * 10 ** (-0.5 / 20)}]] 401]
    list [expr {abs($full - $low - 0.5 / 6.02) <= 0.03}] [format %.3f [expr {$full - $low}]]
} -result {1 0.056}

test metrics-3.3 {perfect weights without noise give the quantizer's enob at -0.5 dBFS} -body {
    set figures [dict get [run_loop eleven_noiseless [ideal 1.87] [ideal 1.87]] enob_bits]
    expr {abs($figures - (7.99 - 0.5 / 6.02)) <= 0.03}
} -result 1

test metrics-3.4 {0.3 lsb rms of noise lowers the enob as its power adds to 1/12} -body {
    set enob [dict get [run_loop eleven_noisy [ideal 1.87] [ideal 1.87] 0.3] enob_bits]
    set amplitude [expr {128 * 10 ** (-0.5 / 20)}]
    set hand [expr {(10 * log10($amplitude ** 2 / 2 / (1 / 12.0 + 0.09)) - 1.76) / 6.02}]
    list [expr {abs($enob - $hand) <= 0.05}] [format %.2f $hand]
} -result {1 7.39}

test metrics-3.5 {just past the enob limit fails its row, just inside passes} -body {
    list [metrics::misses {enob_bits 7.299} $limits] [metrics::misses {enob_bits 7.301} $limits]
} -result {{enob enob_mc} {}}

test metrics-3.6 {a constant output has no signal} -body {
    metrics::enob [lrepeat 4096 127] 401
} -returnCodes error -result {no signal at bin 401}

test metrics-3.7 {cycles must be coprime to the samples} -body {
    metrics::enob [sine_codes 100] 400
} -returnCodes error -match glob -result {enob needs cycles coprime*}

# inl and missing codes on written ramps

test metrics-4.1 {one code stuck on its neighbour is one missing code} -body {
    set inputs [ramp_inputs]
    set codes [lmap code [quantize $inputs] {expr {$code == 100 ? 101 : $code}}]
    lassign [metrics::read_ramp [write_ramp [file join $work stuck.txt] $inputs $codes]] inputs codes
    metrics::missing $codes
} -result 1

test metrics-4.2 {a ramp that stops short of 255 misses the top code} -body {
    set inputs [ramp_inputs]
    set codes [lmap code [quantize $inputs] {expr {min($code, 254)}}]
    metrics::missing $codes
} -result 1

test metrics-4.3 {an ideal quantizer ramp lies within half an lsb of its line} -body {
    set inputs [ramp_inputs]
    lassign [metrics::inl $inputs [quantize $inputs]] least most
    list [expr {$least >= -0.51 && $least < -0.49}] [expr {$most <= 0.51 && $most > 0.49}]
} -result {1 1}

# a straight ramp with one span of codes raised; the hand line follows from the raised share
proc bumped {first last height} {
    set inputs [lmap k [lsearch -all [lrepeat 1001 0] 0] {expr {double($k)}}]
    set codes [lmap k $inputs {expr {$k >= $first && $k <= $last ? $k + $height : $k}}]
    list $inputs $codes
}

test metrics-4.4 {a raised span at the start and at the end give the same largest inl} -body {
    lassign [bumped 0 9 2] inputs codes
    lassign [metrics::inl $inputs $codes] least_start most_start
    lassign [bumped 991 1000 2] inputs codes
    lassign [metrics::inl $inputs $codes] least_end most_end
    list [format %.6f $most_start] [format %.6f $most_end] [format %.6f $least_start] [format %.6f $least_end]
} -result {1.921805 1.921805 -0.078076 -0.078076}

test metrics-4.5 {a raised span picks the largest, a lowered one the least} -body {
    lassign [bumped 500 509 2] inputs codes
    lassign [metrics::inl $inputs $codes] least most
    lassign [bumped 500 509 -2] inputs codes
    lassign [metrics::inl $inputs $codes] least_low most_low
    list [format %.4f $most] [format %.4f $least] [format %.4f $most_low] [format %.4f $least_low]
} -result {1.9800 -0.0205 0.0205 -1.9800}

test metrics-4.6 {inl just past 1.0 fails its row, just inside passes, on both sides} -body {
    list [metrics::misses {inl_max_lsb 1.001 inl_min_lsb -0.5} $limits] \
        [metrics::misses {inl_max_lsb 0.999 inl_min_lsb -0.999} $limits] \
        [metrics::misses {inl_max_lsb 0.5 inl_min_lsb -1.001} $limits]
} -result {{inl_max inl_max_mc} {} {inl_min inl_min_mc}}

test metrics-4.7 {one missing code fails its row} -body {
    list [metrics::misses {missing_codes 1} $limits] [metrics::misses {missing_codes 0} $limits]
} -result {{missing_codes missing_codes_mc} {}}

# files

test metrics-5.1 {a missing ramp file fails} -body {
    metrics::read_ramp [file join $work none.txt]
} -returnCodes error -match glob -result {* not found}

test metrics-5.2 {a garbled number fails with its line} -body {
    set path [write_ramp [file join $work garbled.txt] [ramp_inputs] [quantize [ramp_inputs]]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub {1\.000000000000e\+00} $text {1.0000x0000000e+00}]
    close $channel
    metrics::read_ramp $path
} -returnCodes error -match glob -result {*line 3: not a number*}

test metrics-5.3 {a short ramp fails} -body {
    metrics::read_ramp [write_ramp [file join $work short.txt] [lrange [ramp_inputs] 1 end] [lrange [quantize [ramp_inputs]] 1 end]]
} -returnCodes error -match glob -result {*65536 ramp points expected, found 65535}

test metrics-5.4 {a code off the integers fails} -body {
    metrics::read_ramp [write_ramp [file join $work half.txt] [ramp_inputs] [lreplace [quantize [ramp_inputs]] 7 7 0.5]]
} -returnCodes error -match glob -result {*code 7 is not an integer*}

test metrics-5.5 {a sine without one sample time fails} -body {
    set path [file join $work eleven_noisy sine.txt]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set kept [lsearch -all -inline -not -regexp $lines {^ 2\.000000000000e-09 }]
    set channel [open [file join $work gap.txt] w]
    puts $channel [join $kept \n]
    close $channel
    list [expr {[llength $lines] - [llength $kept]}] [catch {metrics::read_sine [file join $work gap.txt]} message] $message
} -match glob -result {1 1 {*no point at sample 1 *}}

test metrics-5.6 {a file without the code column fails} -body {
    set channel [open [file join $work nocolumn.txt] w]
    puts $channel " v-sweep v(ramp_in)\n 0 0"
    close $channel
    metrics::read_ramp [file join $work nocolumn.txt]
} -returnCodes error -match glob -result {*no column v(ramp_code)*}

test metrics-5.7 {the model missing stops the loop} -body {
    set saved $loop::model
    set loop::model [file join $work none.osdi]
    catch {run_loop nomodel [ideal 1.87] [ideal 1.87]} message
    set loop::model $saved
    set message
} -match glob -result {*none.osdi: no such file; make builds it}

test metrics-5.8 {ten weights stop the loop} -body {
    run_loop ten [lrange [ideal 1.87] 0 9] [ideal 1.87]
} -returnCodes error -result {analog weights: 11 weights expected, got 10}

test metrics-5.9 {the limits file must exist} -body {
    metrics::limits [file join $work none.toml]
} -returnCodes error -match glob -result {* not found}

tcltest::cleanupTests
