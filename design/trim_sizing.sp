trim sizing: step of the trim at rep in units of w0 at top
* run by make trim from the repository root, on build/extracted/cxc_ladder.spice
* and both netlist/trim_bank.spice and build/extracted/trim_bank.spice
* phases of 200 ns, each a reset and a step 10 ns after the release: p[0] for
* w0, q[0] from code 0, and code 32 to code 0 and to code 63 of the six lower
* bits, with q[6] held at vss as the ground group of the six-bit bank was
.control
set num_threads=1
foreach bank netlist/trim_bank.spice build/extracted/trim_bank.spice
  foreach corner tt ss ff
    circbyline trim sizing $corner $bank
    circbyline .lib build/headers/corners.lib $corner
    circbyline .include build/extracted/cxc_ladder.spice
    circbyline .include $bank
    circbyline xladder p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 top rep 0 rst vcm 0 cxc_ladder
    circbyline xbank 0 q5 q4 q3 q2 q1 q0 rep rst vcm 0 trim_bank
    circbyline vvcm vcm 0 {vdd/2}
    circbyline vp10 p10 0 0
    circbyline vp9 p9 0 0
    circbyline vp8 p8 0 0
    circbyline vp7 p7 0 0
    circbyline vp6 p6 0 0
    circbyline vp5 p5 0 0
    circbyline vp4 p4 0 0
    circbyline vp3 p3 0 0
    circbyline vp2 p2 0 0
    circbyline vp1 p1 0 0
    circbyline vrst rst 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 200n 0 200.2n {vdd} 300n {vdd} 300.2n 0 400n 0 400.2n {vdd} 500n {vdd} 500.2n 0 600n 0 600.2n {vdd} 700n {vdd} 700.2n 0)
    circbyline vp0 p0 0 pwl(0 0 110n 0 110.2n {vdd} 205n {vdd} 205.2n 0)
    circbyline vq0 q0 0 pwl(0 0 310n 0 310.2n {vdd} 405n {vdd} 405.2n 0 710n 0 710.2n {vdd})
    circbyline vq1 q1 0 pwl(0 0 710n 0 710.2n {vdd})
    circbyline vq2 q2 0 pwl(0 0 710n 0 710.2n {vdd})
    circbyline vq3 q3 0 pwl(0 0 710n 0 710.2n {vdd})
    circbyline vq4 q4 0 pwl(0 0 710n 0 710.2n {vdd})
    circbyline vq5 q5 0 pwl(0 0 405n 0 405.2n {vdd} 510n {vdd} 510.2n 0 605n 0 605.2n {vdd})
    circbyline .end
    tran 0.05n 760n
    meas tran vref find v(p0) at=150n
    meas tran top_before find v(top) at=109n
    meas tran top_after find v(top) at=150n
    meas tran step_before find v(rep) at=309n
    meas tran step_after find v(rep) at=350n
    meas tran low_before find v(rep) at=509n
    meas tran low_after find v(rep) at=550n
    meas tran high_before find v(rep) at=709n
    meas tran high_after find v(rep) at=750n
    let w0 = (top_after - top_before) / vref
    let step = (step_after - step_before) / vref / w0
    let code_0 = (low_after - low_before) / vref / w0
    let code_63 = (high_after - high_before) / vref / w0
    echo "$corner $bank: w0 = $&w0, step = $&step w0, code 0 = $&code_0 w0, code 63 = $&code_63 w0"
    destroy all
    remcirc
  end
end
.endc
.end
