reset: residue after the reset window, and droop in the lowest-node calibration state

* phase a: every floating node starts from a rail, alternating, with b10
* low and the other plates high. the droop state follows: b10 rises and b9
* to b6 fall one cycle apart, as the measurement of b10 with the lower bits
* tried low does, and top is read over one conversion (55 ns). phase b: a reset with the
* plates all low and one with them all high, each the full-scale plate
* transition of the calibration order. the full scale is the step of all
* plates between the two. the comparator loads top and rep, held in reset
* with clk low, because the bench reads settled levels and no decision.
*
* phases d and e hold the two lowest-node states of the calibration for
* strobes conversions (k x 55 ns), since a majority of k strobes a decision
* stretches each state k times. d is the droop state of phase a, e the
* measurement of b4 upwards with b3 to b1 kept low and b0 on trial, where
* n1 is lowest. each follows its own reset, in a third run of its own.
* lift raises vcm and rst_low is the low level of rst from the fourth
* reset on; both are 0 for the design.
.param window=400n polarity=0 strobes=9 lift=0 rst_low=0
.csparam hold={strobes*55n}
.csparam calib_stop={5*window+210n+2*strobes*55n}
xdut b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 rst t6 t5 t4 t3 t2 t1 t0 top rep vcm vref vdd 0 cxdac
xcmp top rep clk outp outn vdd 0 strongarm
vclk clk 0 0
vvdd vdd 0 {vdd}
vvref vref 0 {vdd}
vvcm vcm 0 pwl(0 {vdd/2} {3*window+140n} {vdd/2} {3*window+140.05n} {vdd/2+lift})
vt6 t6 0 {vdd}
vt5 t5 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vrst rst 0 pwl(0 {vdd} {window} {vdd} {window+0.05n} 0 {window+90n} 0 {window+90.05n} {vdd}
+ {2*window+90n} {vdd} {2*window+90.05n} 0 {2*window+130n} 0 {2*window+130.05n} {vdd}
+ {3*window+130n} {vdd} {3*window+130.05n} 0
+ {3*window+140n} 0 {3*window+140.05n} {vdd} {4*window+140n} {vdd} {4*window+140.05n} {rst_low}
+ {4*window+175n+strobes*55n} {rst_low} {4*window+175.05n+strobes*55n} {vdd} {5*window+175n+strobes*55n} {vdd} {5*window+175.05n+strobes*55n} {rst_low})
vb10 b10 0 pwl(0 0 {window+5n} 0 {window+5.05n} {vdd} {window+90n} {vdd} {window+90.05n} 0
+ {2*window+100n} 0 {2*window+100.05n} {vdd}
+ {3*window+140n} {vdd} {3*window+140.05n} 0 {4*window+145n} 0 {4*window+145.05n} {vdd} {4*window+175n+strobes*55n} {vdd} {4*window+175.05n+strobes*55n} 0)
vb9 b9 0 pwl(0 {vdd} {window+10n} {vdd} {window+10.05n} 0
+ {2*window+100n} 0 {2*window+100.05n} {vdd}
+ {4*window+150n} {vdd} {4*window+150.05n} 0)
vb8 b8 0 pwl(0 {vdd} {window+15n} {vdd} {window+15.05n} 0
+ {2*window+100n} 0 {2*window+100.05n} {vdd}
+ {4*window+155n} {vdd} {4*window+155.05n} 0)
vb7 b7 0 pwl(0 {vdd} {window+20n} {vdd} {window+20.05n} 0
+ {2*window+100n} 0 {2*window+100.05n} {vdd}
+ {4*window+160n} {vdd} {4*window+160.05n} 0)
vb6 b6 0 pwl(0 {vdd} {window+25n} {vdd} {window+25.05n} 0
+ {2*window+100n} 0 {2*window+100.05n} {vdd}
+ {4*window+165n} {vdd} {4*window+165.05n} 0)
vb5 b5 0 pwl(0 {vdd} {window+90n} {vdd} {window+90.05n} 0
+ {2*window+100n} 0 {2*window+100.05n} {vdd}
+ {4*window+175n+strobes*55n} {vdd} {4*window+175.05n+strobes*55n} 0)
vb4 b4 0 pwl(0 {vdd} {window+90n} {vdd} {window+90.05n} 0
+ {2*window+100n} 0 {2*window+100.05n} {vdd}
+ {4*window+175n+strobes*55n} {vdd} {4*window+175.05n+strobes*55n} 0 {5*window+180n+strobes*55n} 0 {5*window+180.05n+strobes*55n} {vdd})
vb3 b3 0 pwl(0 {vdd} {window+90n} {vdd} {window+90.05n} 0
+ {2*window+100n} 0 {2*window+100.05n} {vdd}
+ {5*window+185n+strobes*55n} {vdd} {5*window+185.05n+strobes*55n} 0)
vb2 b2 0 pwl(0 {vdd} {window+90n} {vdd} {window+90.05n} 0
+ {2*window+100n} 0 {2*window+100.05n} {vdd}
+ {5*window+190n+strobes*55n} {vdd} {5*window+190.05n+strobes*55n} 0)
vb1 b1 0 pwl(0 {vdd} {window+90n} {vdd} {window+90.05n} 0
+ {2*window+100n} 0 {2*window+100.05n} {vdd}
+ {5*window+195n+strobes*55n} {vdd} {5*window+195.05n+strobes*55n} 0)
vb0 b0 0 pwl(0 {vdd} {window+90n} {vdd} {window+90.05n} 0
+ {2*window+100n} 0 {2*window+100.05n} {vdd}
+ {5*window+200n+strobes*55n} {vdd} {5*window+200.05n+strobes*55n} 0)
.ic v(xdut.xladder.n0)={polarity*vdd} v(xdut.xladder.n1)={(1-polarity)*vdd} v(xdut.xladder.n2)={polarity*vdd} v(xdut.xladder.n3)={(1-polarity)*vdd} v(xdut.xladder.n4)={polarity*vdd}
+ v(xdut.xladder.n5)={(1-polarity)*vdd} v(xdut.xladder.n6)={polarity*vdd} v(xdut.xladder.n7)={(1-polarity)*vdd} v(xdut.xladder.n8)={polarity*vdd} v(xdut.xladder.n9)={(1-polarity)*vdd} v(top)={polarity*vdd} v(rep)={(1-polarity)*vdd} v(xdut.xtrim.t)={polarity*vdd}

.control
set num_threads=1
option reltol=1e-4 method=gear
foreach start 0 1
  alterparam polarity = $start
  reset
  tran 0.1n 1400n

  * window ends and the full scale, from the rst and plate edges
  meas tran supply find v(vdd) at=1n
  let half = supply / 2
  meas tran end_a when v(rst)=half fall=1
  meas tran end_b when v(rst)=half fall=2
  meas tran end_c when v(rst)=half fall=3
  let fs_at = end_b + 5n
  meas tran fs_low find v(top) at=$&fs_at
  let fs_at = end_b + 35n
  meas tran fs_high find v(top) at=$&fs_at
  let lsb = (fs_high - fs_low) / 256

  * droop of top over one conversion in the lowest-node state
  let droop_start_at = end_a + 30n
  meas tran droop_start find v(top) at=$&droop_start_at
  let droop_at = end_a + 85n
  meas tran droop_end find v(top) at=$&droop_at
  let droop_lsb = abs(droop_end - droop_start) / lsb
  meas tran lowest_n7 min v(xdut.xladder.n7) from=$&droop_start_at to=$&droop_at

  * every floating node against vcm at the end of each window
  meas tran vcm_level find v(vcm) at=1n
  let worst = 0
  foreach end end_a end_b end_c
    let read_at = $end - 0.1n
    foreach node xdut.xladder.n0 xdut.xladder.n1 xdut.xladder.n2 xdut.xladder.n3 xdut.xladder.n4 xdut.xladder.n5 xdut.xladder.n6 xdut.xladder.n7 xdut.xladder.n8 xdut.xladder.n9 top rep xdut.xtrim.t
      meas tran level find v($node) at=$&read_at
      let error = abs(level - vcm_level)
      if error > worst
        let worst = error
      end
    end
  end
  let reset_residue_lsb = worst / lsb
  echo "droop_lsb = $&droop_lsb"
  echo "reset_residue_lsb = $&reset_residue_lsb"
end

* calibration states. the holds are slow ramps, so a step of up to 1 ns
* keeps this run short; it moves the droop by under 0.5 % against 0.1 ns
set lsb_volts = "$&lsb"
tran 0.1n $&calib_stop 0 1n
let lsb = $lsb_volts
meas tran supply find v(vdd) at=1n
let half = supply / 2
let worst_calib = 0
let fall = 4
foreach state b10_up b4_up
  meas tran calib_end when v(rst)=half fall=$&fall
  let calib_from = calib_end + 30n
  let calib_to = calib_from + hold
  meas tran calib_start find v(top) at=$&calib_from
  meas tran calib_high max v(top) from=$&calib_from to=$&calib_to
  meas tran calib_low min v(top) from=$&calib_from to=$&calib_to
  let change = abs(calib_high - calib_start)
  if abs(calib_low - calib_start) > change
    let change = abs(calib_low - calib_start)
  end
  let change_lsb = change / lsb
  if change_lsb > worst_calib
    let worst_calib = change_lsb
  end
  let lowest = supply
  set lowest_node = none
  foreach node xdut.xladder.n0 xdut.xladder.n1 xdut.xladder.n2 xdut.xladder.n3 xdut.xladder.n4 xdut.xladder.n5 xdut.xladder.n6 xdut.xladder.n7 xdut.xladder.n8 xdut.xladder.n9
    meas tran level min v($node) from=$&calib_from to=$&calib_to
    if level < lowest
      let lowest = level
      set lowest_node = $node
    end
  end
  echo "droop_calib_{$state}_lsb = $&change_lsb"
  echo "state $state: lowest node $lowest_node at $&lowest V"
  let fall = fall + 1
end
echo "droop_calib_lsb = $&worst_calib"
.endc
.end
