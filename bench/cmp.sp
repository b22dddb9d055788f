cmp: offset, decision time and input noise of the strongarm comparator

* one transient with a strobe every 5 ns: the clock rises (50 %) at
* 2.5 ns + 5 ns k and falls at 5 ns + 5 ns k. the control script stops
* 0.5 ns after each fall, reads outp, alters the inputs for the next strobe
* and resumes. the inputs sit at vdd/2 +- vd/2, the reset level of top and rep.
* prior = 1 or -1 puts a strobe at +- the start range before each bisection
* step, so that every step follows a high or a low decision (hysteresis probe).
.param prior=0
xdut inp inn clk outp outn vdd 0 strongarm
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2.45n 0.1n 0.1n 2.4n 5n)
vinp inp 0 {vdd/2}
vinn inn 0 {vdd/2}
vprior prior_setting 0 {prior}

* sequencer inputs on the outputs
xlpp loadp outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xlpn loadp outp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xlnp loadn outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xlnn loadn outn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* latch nfet with its gate at vdd, for the threshold at its source level
xvth vdd vdd vth_source 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
vvth_source vth_source 0 {vdd/2}

* input pair for .noise, held at the integration phase's operating point;
* v(noise_out) is the differential drain current
xnoise noise_inp noise_inn noise_dp noise_dn noise_tail 0 diff_pair
vnoise_inp noise_inp 0 {vdd/2} ac 1
vnoise_inn noise_inn 0 {vdd/2}
vnoise_dp noise_dp 0 {vdd/2}
vnoise_dn noise_dn 0 {vdd/2}
inoise_tail noise_tail 0 100u
hnoise_dp noise_out noise_mid vnoise_dp 1
hnoise_dn noise_mid 0 vnoise_dn -1

.control
set num_threads=1
option reltol=1e-4 method=gear

* supply and the latch nfet threshold, with its source one threshold
* below vdd. every later analysis makes its own plot, read back into the
* transient's as {$plot}.name
op
let source_level = v(vdd) - @m.xvth.msky130_fd_pr__nfet_01v8[vth]
alter vvth_source dc = source_level
op
let source_level = v(vdd) - @m.xvth.msky130_fd_pr__nfet_01v8[vth]
alter vvth_source dc = source_level
op
set first_plot = $curplot

* first strobe at the top of the range, stopped 0.5 ns after the clock falls
let range = 20m
let level_p = v(vdd) / 2 + range / 2
let level_n = v(vdd) / 2 - range / 2
alter vinp dc = level_p
alter vinn dc = level_n
stop when time > 5.5n
tran 10p 500n
set tran_plot = $curplot

let supply = {$first_plot}.v(vdd)
let half = supply / 2
let prior = {$first_plot}.v(prior_setting)
let latch_vth = {$first_plot}.@m.xvth.msky130_fd_pr__nfet_01v8[vth]
* 0.812792 is the sum of w0 to w10 at ff in the weights bench of the
* sign-off run, the smallest of the three corners, so that 0.25 lsb is the
* smallest input of any corner
let lsb = supply * 0.812792 / 256
let lsb_mv = lsb * 1000
echo "lsb_mv = $&lsb_mv"

* strobe plan: both ends of the range, the bisection, then the delay strobes
let range = 20m
let steps = 10
let step = 0
let lo = 0 - range
let hi = range
let first_delay = 2 + steps * (1 + abs(prior))
let strobes = first_delay + 5
let strobe_vd = vector(strobes)
let strobe_decision = vector(strobes)
let failed = 0
let offset = 0
let q = 0.25 * lsb
let toggle = 0
let bisect = 0
let vd = range
let k = 0
echo "strobe, vd in mV as set and at the rising clock edge, decision (outp)"
while 1
  * decision, and the input at the rising edge
  let last = length(time) - 1
  let decision = v(outp)[last] gt half
  let edge_at = 2.5n + 5n * k
  let before_edge = time lt edge_at
  let edge = mean(before_edge) * length(before_edge)
  let vd_edge = v(inp)[edge] - v(inn)[edge]
  let vd_mv = vd * 1000
  let vd_edge_mv = vd_edge * 1000
  echo "strobe $&k vd $&vd_mv at edge $&vd_edge_mv decision $&decision"
  if abs(vd_edge - vd) gt 1u
    echo "strobe $&k did not see its input"
    let failed = 1
  end
  let strobe_vd[k] = vd
  let strobe_decision[k] = decision

  * end checks, bisection and the delay strobes' decisions
  if k eq 1
    if (strobe_decision[0] ne 1) or (strobe_decision[1] ne 0)
      echo "offset search failed: the range ends do not give a high and a low decision"
      let failed = 1
    end
  end
  if bisect
    if decision
      let hi = vd
    else
      let lo = vd
    end
    let step = step + 1
    if step eq steps
      let offset = (lo + hi) / 2
    end
  end
  if k ge first_delay
    if decision ne (vd gt offset)
      echo "strobe $&k decided wrongly at 0.25 lsb from the offset"
      let failed = 1
    end
  end
  if failed or (k eq strobes - 1)
    break
  end

  * input of the next strobe
  let k = k + 1
  let bisect = 0
  if k eq 1
    let vd = lo
  end
  if (k ge 2) and (k lt first_delay)
    if (prior ne 0) and (toggle eq 0)
      let vd = prior * range
      let toggle = 1
    else
      let vd = (lo + hi) / 2
      let bisect = 1
      let toggle = 0
    end
  end
  if k ge first_delay
    if k eq first_delay
      let toggle = 0
    end
    if toggle eq 0
      let vd = offset - q
      let toggle = 1
    else
      let vd = offset + q
      let toggle = 0
    end
  end
  let level_p = half + vd / 2
  let level_n = half - vd / 2
  alter vinp dc = level_p
  alter vinn dc = level_n
  delete all
  let stop_at = 5.5n + 5n * k
  stop when time > $&stop_at
  resume
end

if failed eq 0
  let offset_mv = offset * 1000
  let width_mv = (hi - lo) * 1000
  echo "offset found within an interval of $&width_mv mV"
  echo "offset_mv = $&offset_mv"

  * decision time at outp, which the sequencer reads, over the four
  * strobes after the first delay strobe, each of which toggles it
  let edge_1 = 2.5n + 5n * (first_delay + 1)
  let edge_2 = edge_1 + 5n
  let edge_3 = edge_1 + 10n
  let edge_4 = edge_1 + 15n
  meas tran out_at_1 when v(outp)=half cross=1 td=$&edge_1
  meas tran out_at_2 when v(outp)=half cross=1 td=$&edge_2
  meas tran out_at_3 when v(outp)=half cross=1 td=$&edge_3
  meas tran out_at_4 when v(outp)=half cross=1 td=$&edge_4
  let delays = vector(4)
  let delays[0] = out_at_1 - edge_1
  let delays[1] = out_at_2 - edge_2
  let delays[2] = out_at_3 - edge_3
  let delays[3] = out_at_4 - edge_4
  let delay_ns = vecmax(delays) * 1e9
  echo "delay_ns = $&delay_ns"

  * integration time: from the rising clock edge until the common mode of
  * xp and xn has fallen one latch nfet threshold below vdd, where the latch
  * nfets, gates still at vdd, start to conduct. read at offset + 0.25 lsb.
  let i = first_delay + 1
  let edge_at = edge_1
  let drain_cm = (v(xdut.xp) + v(xdut.xn)) / 2
  let cm_level = supply - latch_vth
  meas tran cm_at when drain_cm=cm_level fall=1 td=$&edge_at
  let t_int = cm_at - edge_at
  let t_int_ns = t_int * 1e9
  echo "latch nfet threshold $&latch_vth V"
  echo "t_int_ns = $&t_int_ns"

  * operating point at half the integration time
  let half_at = edge_at + t_int / 2
  meas tran xp_half find v(xdut.xp) at=$&half_at
  meas tran xn_half find v(xdut.xn) at=$&half_at
  meas tran tail_half find v(xdut.tail) at=$&half_at
  let level_p = half + strobe_vd[i] / 2
  let level_n = half - strobe_vd[i] / 2
  alter vnoise_inp dc = level_p
  alter vnoise_inn dc = level_n
  alter vnoise_dp dc = xp_half
  alter vnoise_dn dc = xn_half

  * tail current that holds the tail at its transient voltage (secant)
  delete all
  option reltol=1e-7 abstol=1e-15 vntol=1e-9
  let current_a = 50u
  let current_b = 150u
  alter inoise_tail dc = current_a
  op
  set result_plot = $curplot
  setplot $tran_plot
  let tail_a = {$result_plot}.v(noise_tail)
  let iteration = 0
  let error = 1
  while (iteration lt 20) and (abs(error) gt 1u)
    alter inoise_tail dc = current_b
    op
    set result_plot = $curplot
    setplot $tran_plot
    let tail_b = {$result_plot}.v(noise_tail)
    let error = tail_b - tail_half
    let current_next = current_b - error * (current_b - current_a) / (tail_b - tail_a)
    let current_a = current_b
    let tail_a = tail_b
    let current_b = current_next
    let iteration = iteration + 1
  end
  if abs(error) gt 1u
    echo "tail current search did not converge: no noise figures"
  else
    let tail_ua = current_a * 1e6
    echo "pair held at tail $&tail_half V and $&tail_ua uA, drains $&xp_half V and $&xn_half V"
    alter inoise_tail dc = current_a

    * gm of one side: differential drain current over inp, 0.1 mV apart
    let up = level_p + 50u
    let down = level_p - 50u
    alter vnoise_inp dc = up
    op
    set result_plot = $curplot
    setplot $tran_plot
    let out_up = {$result_plot}.v(noise_out)
    alter vnoise_inp dc = down
    op
    set result_plot = $curplot
    setplot $tran_plot
    let out_down = {$result_plot}.v(noise_out)
    alter vnoise_inp dc = level_p
    let gm = abs(out_up - out_down) / 100u
    let gm_pair_us = gm * 1e6
    echo "gm_pair_us = $&gm_pair_us"

    * input noise from 1 MHz to 1/(2 t_int). slower noise moves every decision
    * of one bit's measurement (a reset window and its conversion, under
    * 1 us) alike, and acts as an offset drift.
    let f_high = 1 / (2 * t_int)
    noise v(noise_out) vnoise_inp dec 50 1meg $&f_high
    set result_plot = $curplot
    setplot $tran_plot
    let noise_uv = {$result_plot}.inoise_total * 1e6
    echo "noise_uv = $&noise_uv"
    noise v(noise_out) vnoise_inp dec 50 1k $&f_high
    set result_plot = $curplot
    setplot $tran_plot
    let noise_from_1k_uv = {$result_plot}.inoise_total * 1e6
    echo "noise from 1 kHz instead: $&noise_from_1k_uv uV"
  end
end
.endc
.end
