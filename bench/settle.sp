settle: settling at top for both edges of every bit, from the driver input

* the full scale at top is the step of all eleven bits together after a
* reset. b10 then rises at 280 ns and falls at 340 ns after a second reset,
* and bit k below it rises at 400 ns + 120 ns k and falls 60 ns later. the
* lower bits get no reset of their own: each returns top to where it was,
* and a reset took more time points than the two edges of a bit.
xdut b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 rst t6 t5 t4 t3 t2 t1 t0 top rep vcm vref vdd 0 cxdac
* the comparator is held in reset because the bench measures settled values
xcmp top rep clk outp outn vdd 0 strongarm
vclk clk 0 0
vvdd vdd 0 {vdd}
vvref vref 0 {vdd}
vvcm vcm 0 {vdd/2}
vrst rst 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 175n 0 175.05n {vdd} 270n {vdd} 270.05n 0)
vt6 t6 0 {vdd}
vt5 t5 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vb10 b10 0 pwl(0 0 110n 0 110.05n {vdd} 170n {vdd} 170.05n 0 280n 0 280.05n {vdd} 340n {vdd} 340.05n 0)
vb9 b9 0 pwl(0 0 110n 0 110.05n {vdd} 170n {vdd} 170.05n 0 1480n 0 1480.05n {vdd} 1540n {vdd} 1540.05n 0)
vb8 b8 0 pwl(0 0 110n 0 110.05n {vdd} 170n {vdd} 170.05n 0 1360n 0 1360.05n {vdd} 1420n {vdd} 1420.05n 0)
vb7 b7 0 pwl(0 0 110n 0 110.05n {vdd} 170n {vdd} 170.05n 0 1240n 0 1240.05n {vdd} 1300n {vdd} 1300.05n 0)
vb6 b6 0 pwl(0 0 110n 0 110.05n {vdd} 170n {vdd} 170.05n 0 1120n 0 1120.05n {vdd} 1180n {vdd} 1180.05n 0)
vb5 b5 0 pwl(0 0 110n 0 110.05n {vdd} 170n {vdd} 170.05n 0 1000n 0 1000.05n {vdd} 1060n {vdd} 1060.05n 0)
vb4 b4 0 pwl(0 0 110n 0 110.05n {vdd} 170n {vdd} 170.05n 0 880n 0 880.05n {vdd} 940n {vdd} 940.05n 0)
vb3 b3 0 pwl(0 0 110n 0 110.05n {vdd} 170n {vdd} 170.05n 0 760n 0 760.05n {vdd} 820n {vdd} 820.05n 0)
vb2 b2 0 pwl(0 0 110n 0 110.05n {vdd} 170n {vdd} 170.05n 0 640n 0 640.05n {vdd} 700n {vdd} 700.05n 0)
vb1 b1 0 pwl(0 0 110n 0 110.05n {vdd} 170n {vdd} 170.05n 0 520n 0 520.05n {vdd} 580n {vdd} 580.05n 0)
vb0 b0 0 pwl(0 0 110n 0 110.05n {vdd} 170n {vdd} 170.05n 0 400n 0 400.05n {vdd} 460n {vdd} 460.05n 0)

.control
set num_threads=1
option reltol=1e-4 method=gear
* chgtol and trtol are tightened so that the step stays fine while top
* moves and grows between edges; a fixed 50 ps step takes about 30 s at ss
option chgtol=1e-16 trtol=1
tran 50p 1600n 0 5n

* full scale and lsb
meas tran fs_low find v(top) at=105n
meas tran fs_high find v(top) at=160n
let full_scale = fs_high - fs_low
let lsb = full_scale / 256
let band = 0.25 * lsb
echo "full_scale = $&full_scale"

meas tran rise_start find v(top) at=279n
meas tran rise_final find v(top) at=330.025n
let msb_step = rise_final - rise_start

* each edge: the last time top is out of the band around its value 50 ns
* later, interpolated between the samples on either side of the band
let index = vector(length(time))
let rise = vector(11)
let fall = vector(11)
foreach k 10 9 8 7 6 5 4 3 2 1 0
  let rise_at = 400.025n + 120n * $k
  if $k = 10
    let rise_at = 280.025n
  end
  foreach offset 0 60
    let edge_at = rise_at + $offset * 1n
    let final_at = edge_at + 50n
    meas tran edge_final find v(top) at=$&final_at
    let distance = abs(v(top) - edge_final) - band
    let out = (time gt edge_at) and (time lt final_at) and (distance gt 0)
    let last = vecmax(out * index)
    let settled = edge_at
    if last > 0
      let settled = time[last] + (time[last + 1] - time[last]) * distance[last] / (distance[last] - distance[last + 1])
    end
    let settled_ns = (settled - edge_at) * 1e9
    if $offset = 0
      let rise[$k] = settled_ns
      let bit_rise = settled_ns
    else
      let fall[$k] = settled_ns
      let bit_fall = settled_ns
    end
  end
  echo "b$k rise $&bit_rise ns fall $&bit_fall ns"
end

let rise_ns = rise[10]
let fall_ns = fall[10]
let msb_settle_ns = rise_ns
if fall_ns > rise_ns
  let msb_settle_ns = fall_ns
end
let bit_settle_ns = max(vecmax(rise), vecmax(fall))
echo "msb_step = $&msb_step"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "msb_settle_ns = $&msb_settle_ns"
echo "bit_settle_ns = $&bit_settle_ns"
.endc
.end
