# runs every test file and cross-check, prints one line per failure and
# "N passed, N failed"; a failure listed in signoff/pending as
# iwacx:test:NAME is counted but does not fail the run

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set suites {tests/ratio.test tests/parasitic.test tests/device.test tests/reset_study.test tests/layout.test tests/rom_array.test
    tests/agree.test tests/settle.test tests/cmp.test tests/bench.test tests/bwe.test tests/calib_post.test tests/majority.test
    tests/xcheck.test tests/metrics.test tests/noise.test tests/rom_logic.test tests/rom_contents.test tests/rom_read.test
    tests/rom_access.test tests/rom_sense.test tests/datasheet.test tests/numpy_weights.py tests/numpy_majority.py tests/numpy_metrics.py
    tests/layout_check.py}
# cmp_noise reads the ss run that cmp_regeneration makes just before it
set checks {
    weights_agree {make --no-print-directory weights > build/weights.out 2>&1 && tclsh check/agree.tcl}
    numpy_weights {signoff sim signoff/cxdac.toml weights --corner tt --samples 0 \
        > build/weights_tt.out 2>&1 && python3 xcheck/weights.py \
        --netlist build/signoff/cxdac.sim.weights/spec/weights/tt/cells.spice \
        --cell cxdac --plates p{k} --instance xdut --load design/load.txt --corner tt \
        --floating xladder_n0,xladder_n1,xladder_n2,xladder_n3,xladder_n4,xladder_n5,xladder_n6,xladder_n7,xladder_n8,xladder_n9,top,rep,xtrim_t}
    settle_estimate {signoff sim signoff/cxdac.toml settle --corner ss --samples 0 \
        > build/settle_ss.out 2>&1 && tclsh check/settle.tcl -corner ss}
    cmp_pelgrom {signoff sim signoff/cxdac.toml cmp --corner tt --samples 30 \
        > build/cmp_tt_samples.out 2>&1 && tclsh check/cmp.tcl pelgrom}
    cmp_regeneration {signoff sim signoff/cxdac.toml cmp --corner ss --samples 0 \
        > build/cmp_ss.out 2>&1; echo $? > build/cmp_ss.status; \
        test "$(cat build/cmp_ss.status)" = 0 && tclsh check/cmp.tcl regeneration -corner ss}
    cmp_noise {test "$(cat build/cmp_ss.status)" = 0 && tclsh check/cmp.tcl noise -corner ss}
    calib_noise {signoff sim signoff/cxdac.toml calib --corner tt --samples 0 > build/calib_tt.out 2>&1; \
        tclsh check/noise.tcl build/signoff/cxdac.sim.calib/spec/calib/tt}
    calib_loop_numpy {python3 xcheck/metrics.py build/signoff/cxdac.sim.calib/spec/calib/tt/ramp.txt \
        build/signoff/cxdac.sim.calib/spec/calib/tt/sine.txt --against build/signoff/cxdac.sim.calib/spec/calib/tt/post.log}
    rom_access {signoff extract signoff/rom.toml rom_array rom_column rom_decoder rom_clkbuf > build/rom_extract.out 2>&1 && \
        signoff sim signoff/rom.toml read --corner ss --samples 0 > build/read_ss.out 2>&1 && tclsh check/rom_access.tcl -corner ss}
}

proc listed {} {
    set names {}
    if {![file exists signoff/pending]} {
        return $names
    }
    set channel [open signoff/pending r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^iwacx:test:(\S+)} $line -> name]} {
            lappend names $name
        }
    }
    close $channel
    return $names
}

# python suites import numpy and klayout
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

set passed 0
set failed 0
set failures {}

foreach suite $suites {
    set shell [expr {[file extension $suite] eq ".py" ? $python : "tclsh"}]
    set status [catch {exec $shell $suite 2>@1} output]
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
              $output -> total pass skip fail]} {
        # a suite that dies before its summary counts as one failure
        incr failed
        lappend failures $suite
        continue
    }
    if {$skip > 0} {
        incr failed $skip
        lappend failures "$suite: $skip skipped"
    }
    incr passed $pass
    incr failed $fail
    # tcltest names a failed case on two lines
    foreach {- name} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $output] {
        if {$name ni $failures} {
            lappend failures $name
        }
    }
    if {$fail == 0 && $status != 0} {
        incr failed
        lappend failures "$suite: exit status without a failed test"
    }
}

foreach {name command} $checks {
    set status [catch {exec sh -c $command 2>@1} output]
    puts $output
    if {$status == 0} {
        incr passed
    } else {
        incr failed
        lappend failures $name
    }
}

set unlisted {}
set known [listed]
foreach failure $failures {
    if {$failure in $known} {
        puts "listed miss: $failure"
    } else {
        puts "FAILED: $failure"
        lappend unlisted $failure
    }
}
foreach name $known {
    if {$name ni $failures} {
        puts "FAILED: $name is listed in signoff/pending but passes"
        lappend unlisted $name
    }
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] > 0}]
