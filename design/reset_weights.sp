weights for the reset study: settled step at top for a step on each bottom plate after a reset
* the ladder alone, as design/reset_study.tcl writes it for a candidate, with
* rb on vss; bench/weights.sp runs on cxdac with the comparator instead.

* bit k steps at 15 ns + 40 ns k, between resets that end at 10 ns + 40 ns k
xdut p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 top rep 0 rst vcm 0 cxc_ladder
vvcm vcm 0 {vdd/2}
vrst rst 0 pulse({vdd} 0 10n 0.2n 0.2n 27.8n 40n)
vp0 p0 0 pulse(0 {vdd} 15n 0.2n 0.2n 20.8n 1u)
vp1 p1 0 pulse(0 {vdd} 55n 0.2n 0.2n 20.8n 1u)
vp2 p2 0 pulse(0 {vdd} 95n 0.2n 0.2n 20.8n 1u)
vp3 p3 0 pulse(0 {vdd} 135n 0.2n 0.2n 20.8n 1u)
vp4 p4 0 pulse(0 {vdd} 175n 0.2n 0.2n 20.8n 1u)
vp5 p5 0 pulse(0 {vdd} 215n 0.2n 0.2n 20.8n 1u)
vp6 p6 0 pulse(0 {vdd} 255n 0.2n 0.2n 20.8n 1u)
vp7 p7 0 pulse(0 {vdd} 295n 0.2n 0.2n 20.8n 1u)
vp8 p8 0 pulse(0 {vdd} 335n 0.2n 0.2n 20.8n 1u)
vp9 p9 0 pulse(0 {vdd} 375n 0.2n 0.2n 20.8n 1u)
vp10 p10 0 pulse(0 {vdd} 415n 0.2n 0.2n 20.8n 1u)

.control
tran 0.05n 440n
let w = vector(11)
foreach k 0 1 2 3 4 5 6 7 8 9 10
  let before = 14n + 40n * $k
  let after = 35n + 40n * $k
  meas tran top_before find v(top) at=$&before
  meas tran top_after find v(top) at=$&after
  meas tran p_before find v(p$k) at=$&before
  meas tran p_after find v(p$k) at=$&after
  let w[$k] = (top_after - top_before) / (p_after - p_before)
  let wk = w[$k]
  echo "w$k = $&wk"
end
let r = w[1,10] / w[0,9]
let ratio_min = vecmin(r)
let ratio_max = vecmax(r)
echo "ratio_min = $&ratio_min"
echo "ratio_max = $&ratio_max"
.endc
.end
