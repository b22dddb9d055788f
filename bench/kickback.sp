kickback: change of top minus rep across a decision of the comparator on the dac

* the comparator is clocked through the reset window too. decisions follow
* with the nodes balanced after a reset, with b6 stepped up (top above rep)
* and, after a second reset with b6 high, with b6 stepped down (top below
* rep). each kick is the change of top - rep from just before the clock
* edge to 1 ns after the latch has resolved. a latch that has not resolved
* before the clock falls leaves the figures unprinted.
.param period=5n
xdac 0 0 0 0 b6 0 0 0 0 0 0 rst t5 t4 t3 t2 t1 t0 top rep vcm vref vdd 0 cxdac
xcmp top rep clk outp outn vdd 0 strongarm
vvdd vdd 0 {vdd}
vvref vref 0 {vdd}
vvcm vcm 0 {vdd/2}
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vclk clk 0 pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
vrst rst 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 50n 0 50.05n {vdd} 80n {vdd} 80.05n 0)
vb6 b6 0 pwl(0 0 31n 0 31.05n {vdd} 90n {vdd} 91n {vdd} 91.05n 0)

.control
set num_threads=1
option reltol=1e-4 method=gear
tran 0.01n 110n

meas tran supply find v(vdd) at=1n
let half = supply / 2
let lsb = supply * 0.812792 / 256
let lowest = (v(xcmp.lp) + v(xcmp.ln) - abs(v(xcmp.lp) - v(xcmp.ln))) / 2
let failed = 0
let balanced = 0
let signal = 0
compose stepped values 0 0 1 0 0 1
let index = 0
foreach edge 22.5n 27.5n 32.5n 82.5n 87.5n 92.5n
  let before_at = $edge - 0.05n
  meas tran top_before find v(top) at=$&before_at
  meas tran rep_before find v(rep) at=$&before_at
  let from = $edge
  let clock_falls = from + 2.5n
  * a failed meas keeps the value of the edge before
  let resolved = 0
  meas tran resolved when lowest=half td=$&from
  if (resolved le from) or (resolved ge clock_falls)
    echo "edge $edge: the comparator did not resolve while the clock was high"
    let failed = 1
    break
  end
  let after_at = resolved + 1n
  meas tran top_after find v(top) at=$&after_at
  meas tran rep_after find v(rep) at=$&after_at
  let kick = abs((top_after - rep_after) - (top_before - rep_before)) / lsb
  let common = ((top_after + rep_after) - (top_before + rep_before)) / 2 / lsb
  let input = (top_before - rep_before) / lsb
  echo "edge $edge input $&input kick $&kick common $&common"
  if stepped[$&index] = 0
    let balanced = max(balanced, kick)
  else
    let signal = max(signal, kick)
  end
  let index = index + 1
end
if failed eq 0
  let kickback_lsb = balanced
  let kickback_signal_lsb = signal
  echo "kickback_lsb = $&kickback_lsb"
  echo "kickback_signal_lsb = $&kickback_signal_lsb"
end
.endc
.end
