settle: msb settling at top for both b10 edges, from the driver input

* the full scale at top is the step of all eleven bits together after a
* reset; b10 then rises at 280 ns and falls at 340 ns after a second reset.
xdut b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 rst t5 t4 t3 t2 t1 t0 top rep vcm vref vdd 0 cxdac
* the comparator is held in reset because the bench measures settled values
xcmp top rep clk outp outn vdd 0 strongarm
vclk clk 0 0
vvdd vdd 0 {vdd}
vvref vref 0 {vdd}
vvcm vcm 0 {vdd/2}
vrst rst 0 pwl(0 {vdd} 100n {vdd} 100.05n 0 175n 0 175.05n {vdd} 270n {vdd} 270.05n 0)
vt5 t5 0 {vdd}
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
vb10 b10 0 pwl(0 0 110n 0 110.05n {vdd} 170n {vdd} 170.05n 0 280n 0 280.05n {vdd} 340n {vdd} 340.05n 0)
vb9 b9 0 pwl(0 0 110n 0 110.05n {vdd} 170n {vdd} 170.05n 0)
vb8 b8 0 pwl(0 0 110n 0 110.05n {vdd} 170n {vdd} 170.05n 0)
vb7 b7 0 pwl(0 0 110n 0 110.05n {vdd} 170n {vdd} 170.05n 0)
vb6 b6 0 pwl(0 0 110n 0 110.05n {vdd} 170n {vdd} 170.05n 0)
vb5 b5 0 pwl(0 0 110n 0 110.05n {vdd} 170n {vdd} 170.05n 0)
vb4 b4 0 pwl(0 0 110n 0 110.05n {vdd} 170n {vdd} 170.05n 0)
vb3 b3 0 pwl(0 0 110n 0 110.05n {vdd} 170n {vdd} 170.05n 0)
vb2 b2 0 pwl(0 0 110n 0 110.05n {vdd} 170n {vdd} 170.05n 0)
vb1 b1 0 pwl(0 0 110n 0 110.05n {vdd} 170n {vdd} 170.05n 0)
vb0 b0 0 pwl(0 0 110n 0 110.05n {vdd} 170n {vdd} 170.05n 0)

.control
set num_threads=1
option reltol=1e-4 method=gear
tran 50p 400n

* full scale and lsb
meas tran fs_low find v(top) at=105n
meas tran fs_high find v(top) at=160n
let full_scale = fs_high - fs_low
let lsb = full_scale / 256
let band = 0.25 * lsb
echo "full_scale = $&full_scale"

* each edge: the last time top is out of the band around its value 50 ns later
meas tran rise_start find v(top) at=279n
meas tran rise_final find v(top) at=330.025n
meas tran fall_final find v(top) at=390.025n
let after_rise = (time gt 280.025n) and (time lt 330.025n)
let after_fall = (time gt 340.025n) and (time lt 390.025n)
let out_rise = after_rise and (abs(v(top) - rise_final) gt band)
let out_fall = after_fall and (abs(v(top) - fall_final) gt band)
let rise_ns = (vecmax(out_rise * time) - 280.025n) * 1e9
let fall_ns = (vecmax(out_fall * time) - 340.025n) * 1e9
let msb_settle_ns = rise_ns
if fall_ns > rise_ns
  let msb_settle_ns = fall_ns
end
let msb_step = rise_final - rise_start
echo "msb_step = $&msb_step"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "msb_settle_ns = $&msb_settle_ns"
.endc
.end
