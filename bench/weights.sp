weights: settled step at top for a step on each bottom plate after a reset

* bit k steps at 15 ns + 40 ns k, between resets that end at 10 ns + 40 ns k;
* each bit is driven at its input b, and the step is read at its plate.
* the comparator loads top and rep, held in reset with clk low, because the
* bench reads settled steps and no decision
xdut b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 rst t6 t5 t4 t3 t2 t1 t0 top rep vcm vref vdd 0 cxdac
xcmp top rep clk outp outn vdd 0 strongarm
vclk clk 0 0
vvdd vdd 0 {vdd}
vvref vref 0 {vdd}
vt6 t6 0 0
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 {vdd}
vt2 t2 0 {vdd}
vt1 t1 0 {vdd}
vt0 t0 0 {vdd}
vvcm vcm 0 {vdd/2}
vrst rst 0 pulse({vdd} 0 10n 0.2n 0.2n 27.8n 40n)
vb0 b0 0 pulse(0 {vdd} 15n 0.2n 0.2n 20.8n 1u)
vb1 b1 0 pulse(0 {vdd} 55n 0.2n 0.2n 20.8n 1u)
vb2 b2 0 pulse(0 {vdd} 95n 0.2n 0.2n 20.8n 1u)
vb3 b3 0 pulse(0 {vdd} 135n 0.2n 0.2n 20.8n 1u)
vb4 b4 0 pulse(0 {vdd} 175n 0.2n 0.2n 20.8n 1u)
vb5 b5 0 pulse(0 {vdd} 215n 0.2n 0.2n 20.8n 1u)
vb6 b6 0 pulse(0 {vdd} 255n 0.2n 0.2n 20.8n 1u)
vb7 b7 0 pulse(0 {vdd} 295n 0.2n 0.2n 20.8n 1u)
vb8 b8 0 pulse(0 {vdd} 335n 0.2n 0.2n 20.8n 1u)
vb9 b9 0 pulse(0 {vdd} 375n 0.2n 0.2n 20.8n 1u)
vb10 b10 0 pulse(0 {vdd} 415n 0.2n 0.2n 20.8n 1u)

.control
set num_threads=1
* device capacitances for xcheck/weights.py, printed without "=" so that
* sign-off reads no figures from them
op
echo "device capacitances at the reset state"
show m : capbd capbs cgdo cgso cgbo
echo "end of device capacitances"
tran 0.05n 440n
let w = vector(11)
foreach k 0 1 2 3 4 5 6 7 8 9 10
  let before = 14n + 40n * $k
  let after = 35n + 40n * $k
  meas tran top_before find v(top) at=$&before
  meas tran top_after find v(top) at=$&after
  meas tran p_before find v(xdut.p$k) at=$&before
  meas tran p_after find v(xdut.p$k) at=$&after
  let w[$k] = (top_after - top_before) / (p_after - p_before)
  let wk = w[$k]
  echo "w$k = $&wk"
end
let r = w[1,10] / w[0,9]
let ratio_min = vecmin(r)
let ratio_max = vecmax(r)
let b4_range_w0 = (w[0] + w[1] + w[2] + w[3] - w[4]) / w[0]
echo "ratio_min = $&ratio_min"
echo "ratio_max = $&ratio_max"
echo "b4_range_w0 = $&b4_range_w0"
.endc
.end
