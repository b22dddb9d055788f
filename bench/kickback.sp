kickback: change of top minus rep across a decision of the comparator on the dac

* the comparator is clocked through every reset window. after the first
* reset b1 rises (top above rep by w1, about 0.4 LSB) for two decisions,
* then b6 rises. the second reset holds b1 high and b1 then falls (top below
* rep by w1) for two decisions. the third reset holds b6 high and b6 falls.
* each kick is the change of top - rep from just before the clock edge to
* 1 ns after the latch has resolved; kickback_lsb is the worst of the four
* w1 edges. their decisions are printed: on the dac the comparator's
* threshold moves (see the dac_offset bench), so they need not follow w1.
.param period=5n
xdac 0 0 0 0 b6 0 0 0 0 b1 0 rst t6 t5 t4 t3 t2 t1 t0 top rep vcm vref vdd 0 cxdac
xcmp top rep clk outp outn vdd 0 strongarm
vvdd vdd 0 {vdd}
vvref vref 0 {vdd}
vvcm vcm 0 {vdd/2}
vt6 t6 0 {vdd}
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vclk clk 0 pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
vrst rst 0 pwl(0 {vdd} 40n {vdd} 40.05n 0 60n 0 60.05n {vdd} 100n {vdd} 100.05n 0
+ 120n 0 120.05n {vdd} 160n {vdd} 160.05n 0)
vb1 b1 0 pwl(0 0 41n 0 41.05n {vdd} 101n {vdd} 101.05n 0)
vb6 b6 0 pwl(0 0 51n 0 51.05n {vdd} 61n {vdd} 61.05n 0 121n 0 121.05n {vdd} 161n {vdd} 161.05n 0)

.control
set num_threads=1
option reltol=1e-4 method=gear
tran 0.01n 170n

meas tran supply find v(vdd) at=1n
let half = supply / 2
let lsb = supply * 0.812792 / 256
let lowest = (v(xcmp.lp) + v(xcmp.ln) - abs(v(xcmp.lp) - v(xcmp.ln))) / 2
let failed = 0
let balanced = 0
let signal = 0
let highs = 0
let lows = 0
compose stepped values 0 0 1 0 0 1
let index = 0
foreach edge 42.5n 47.5n 52.5n 102.5n 107.5n 162.5n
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
  meas tran decision find v(outp) at=$&after_at
  echo "edge $edge input $&input kick $&kick common $&common outp $&decision"
  if stepped[$&index] = 0
    let balanced = max(balanced, kick)
    if decision > half
      let highs = highs + 1
    else
      let lows = lows + 1
    end
  else
    let signal = max(signal, kick)
  end
  let index = index + 1
end
echo "decisions at the w1 edges: $&highs high, $&lows low"
if failed eq 0
  let kickback_lsb = balanced
  let kickback_signal_lsb = signal
  echo "kickback_lsb = $&kickback_lsb"
  echo "kickback_signal_lsb = $&kickback_signal_lsb"
end
.endc
.end
