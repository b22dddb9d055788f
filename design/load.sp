comparator load on top against the step of top
* design/load.tcl adds the corner's .lib, .temp and vdd in front of this
* body and runs it from the project's root on the extracted strongarm. clk
* is low as on the dac benches. inp steps from vcm by a fraction of vref,
* as top does for one bit of the weights bench, and inn floats on the
* replica's 470 fF. the charge drawn over 20 ns gives the load, which falls
* for large steps as the pair's common source follows inp. cref is a known
* 10 fF stepped the same way, as a check of the sign and the scale.
.include build/extracted/strongarm.spice
.param step=0.01
xcmp inp inn 0 outp outn vdd 0 strongarm
vvdd vdd 0 {vdd}
vinp inp 0 pwl(0 {vdd/2} 5n {vdd/2} 5.05n {vdd/2+step*vdd})
crep inn 0 470f
cref r 0 10f
vr r 0 pwl(0 {vdd/2} 5n {vdd/2} 5.05n {vdd/2+step*vdd})
.ic v(inn)={vdd/2}
.control
set num_threads=1
foreach fraction 0.0005 0.002 0.005 0.01 0.02 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4
  alterparam step = $fraction
  reset
  tran 10p 25n
  meas tran supply find v(vdd) at=1n
  let q = integ(-i(vinp))
  let qref = integ(-i(vr))
  meas tran q0 find q at=4.9n
  meas tran q1 find q at=25n
  meas tran r0 find qref at=4.9n
  meas tran r1 find qref at=25n
  let volts = $fraction * supply
  let cload = (q1 - q0) / volts * 1e15
  let cref = (r1 - r0) / volts * 1e15
  echo "load $fraction $&cload $&cref"
end
.endc
.end
