trim: shift of rep for trim codes, each after a fresh reset with the code held

* every code starts from the operating point with rst high, where the trim
* plates sit at the held code (15); rst falls at 20 ns and the plates move to
* the code. rep is read at 35 ns and its shift is taken against mid-code
* (64). b0 rises at 40 ns, which gives w0 at top.
* the comparator loads top and rep, held in reset with clk low, because
* the bench reads settled levels and no decision
xdut b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 rst t6 t5 t4 t3 t2 t1 t0 top rep vcm vref vdd 0 cxdac
xcmp top rep clk outp outn vdd 0 strongarm
vclk clk 0 0
.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0 code6=1
vvdd vdd 0 {vdd}
vvref vref 0 {vdd}
vvcm vcm 0 {vdd/2}
vrst rst 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
vb0 b0 0 pwl(0 0 40n 0 40.05n {vdd})
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vb6 b6 0 0
vb7 b7 0 0
vb8 b8 0 0
vb9 b9 0 0
vb10 b10 0 0
vt0 t0 0 {code0 * vdd}
vt1 t1 0 {code1 * vdd}
vt2 t2 0 {code2 * vdd}
vt3 t3 0 {code3 * vdd}
vt4 t4 0 {code4 * vdd}
vt5 t5 0 {code5 * vdd}
vt6 t6 0 {code6 * vdd}

.control
set num_threads=1
option reltol=1e-4 method=gear
setplot const
compose rep_at values 0 0 0 0 0 0 0 0 0 0
let index = 0
foreach code 0 63 64 65 66 68 72 80 96 127
  foreach bit 0 1 2 3 4 5 6
    let level = floor($code / 2^$bit) - 2 * floor($code / 2^($bit + 1))
    alterparam code$bit = $&level
  end
  reset
  tran 20p 60n
  meas tran rep_read find v(rep) at=35n
  meas tran top_before find v(top) at=39n
  meas tran top_after find v(top) at=60n
  setplot const
  let rep_at[index] = tran.rep_read
  if $code = 64
    let w0_volts = tran.top_after - tran.top_before
  end
  let index = index + 1
end

* shifts against mid-code, in w0
let shift = (rep_at - rep_at[2]) / w0_volts
let step_up = shift[3] - shift[2]
let step_down = shift[2] - shift[1]
let trim_step_w0 = step_up
if step_down > step_up
  let trim_step_w0 = step_down
end
let trim_range_pos_w0 = shift[9]
let trim_range_neg_w0 = -shift[0]
foreach bit 0 1 2 3 4 5
  let bit_weight = shift[$bit + 3]
  echo "trim bit $bit: $&bit_weight w0"
end
let bit_weight = -shift[0]
echo "trim bit 6: $&bit_weight w0"
let w0_mv = w0_volts * 1e3
echo "w0_mv = $&w0_mv"
echo "trim_step_w0 = $&trim_step_w0"
echo "trim_range_pos_w0 = $&trim_range_pos_w0"
echo "trim_range_neg_w0 = $&trim_range_neg_w0"
.endc
.end
