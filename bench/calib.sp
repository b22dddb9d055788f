calib: offset trim, bit weight estimation and analog weights on the dac with the comparator

* the run holds four analyses on one mismatch draw. a first transient clocks
* the strongarm on the dac and bisects vx for its offset, as the dac_offset
* bench does. the input pair's noise at that strobe comes from .noise on
* diff_pair, as in the cmp bench, and the frozen reset noise of top minus
* rep from .noise on the dac in reset. the second transient is the
* calibration: the strongarm stays on top and rep as their load, clocked
* only in the last two cycles of each reset window, and every decision is
* taken by the control script from v(inp) - v(rep) + v(strobe_noise)
* against the offset of the first transient, at strobes 2.5 ns into each
* 5 ns cycle. vx carries one value of frozen_noise per reset. a strongarm
* clocked at every strobe would cost about 0.4 s a strobe, and the run
* holds over a thousand strobes.
.param strobe_sigma=0 frozen_sigma=0 clock_start=32.45n
xdut b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 rst t6 t5 t4 t3 t2 t1 t0 top rep vcm vref vdd 0 cxdac
xcmp inp rep clk outp outn vdd 0 strongarm
vvdd vdd 0 {vdd}
vvref vref 0 {vdd}
vvcm vcm 0 {vdd/2} ac 1
vclk clk clk_windows pulse(0 {vdd} {clock_start} 0.1n 0.1n 2.4n 5n)
vclk_windows clk_windows 0 pwl(0 0 1 0)

* the control script alters these levels at its stops; each reaches its
* input through a noiseless edge of 50 ps, because a bare step on rst stalls the solver
.subckt edge set out
r1 set out 1k noisy=0
c1 out 0 50f
.ends
vrst rst_set 0 {vdd}
xrst rst_set rst edge
vx x_set 0 0
xx x_set x_level edge
ex inp top x_level 0 1
vb0 b0_set 0 0
xb0 b0_set b0 edge
vb1 b1_set 0 0
xb1 b1_set b1 edge
vb2 b2_set 0 0
xb2 b2_set b2 edge
vb3 b3_set 0 0
xb3 b3_set b3 edge
vb4 b4_set 0 0
xb4 b4_set b4 edge
vb5 b5_set 0 0
xb5 b5_set b5 edge
vb6 b6_set 0 0
xb6 b6_set b6 edge
vb7 b7_set 0 0
xb7 b7_set b7 edge
vb8 b8_set 0 0
xb8 b8_set b8 edge
vb9 b9_set 0 0
xb9 b9_set b9 edge
vb10 b10_set 0 0
xb10 b10_set b10 edge
vt0 t0_set 0 0
xt0 t0_set t0 edge
vt1 t1_set 0 0
xt1 t1_set t1 edge
vt2 t2_set 0 0
xt2 t2_set t2 edge
vt3 t3_set 0 0
xt3 t3_set t3 edge
vt4 t4_set 0 0
xt4 t4_set t4 edge
vt5 t5_set 0 0
xt5 t5_set t5 edge
vt6 t6_set 0 {vdd}
xt6 t6_set t6 edge

* noise of the comparator, one value a strobe, and of the reset, one value
* read at each release
vstrobe strobe_noise 0 dc 0 trrandom(2 5n 0 {strobe_sigma} 0)
rstrobe strobe_noise 0 1meg
vfrozen frozen_noise 0 dc 0 trrandom(2 5n 0 {frozen_sigma} 0)
rfrozen frozen_noise 0 1meg

* input pair for .noise, held at the operating point of the last strobe
xnoise noise_inp noise_inn noise_dp noise_dn noise_tail 0 diff_pair
vnoise_inp noise_inp 0 {vdd/2} ac 1
vnoise_inn noise_inn 0 {vdd/2}
vnoise_dp noise_dp 0 {vdd/2}
vnoise_dn noise_dn 0 {vdd/2}
inoise_tail noise_tail 0 100u
rnoise_tail noise_tail 0 1meg
hnoise_dp noise_out noise_mid vnoise_dp 1
hnoise_dn noise_mid 0 vnoise_dn -1

* latch nfet with its gate at vdd, for the threshold at its source level
xvth vdd vdd vth_source 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
vvth_source vth_source 0 {vdd/2}

.control
set num_threads=1
option reltol=1e-4 method=gear

op
let source_level = v(vdd) - @m.xvth.msky130_fd_pr__nfet_01v8[vth]
alter vvth_source dc = source_level
op
set first_plot = $curplot

* offset of the strongarm on the dac: reset of 8 cycles, clocked in the
* last two, then two strobes at +40 mV, one at -40 mV and ten bisection steps
alter vx dc = 40m
save v(inp) v(rep) v(top) v(outp) v(xcmp.xp) v(xcmp.xn) v(xcmp.tail) v(clk)
stop when time > 41n
tran 10p 107n 0 30p
set tran_a = $curplot
let latch_vth = {$first_plot}.@m.xvth.msky130_fd_pr__nfet_01v8[vth]
let supply = {$first_plot}.v(vdd)
let half = supply / 2
let range = 40m
let first = 8
let steps = 10
let strobes = first + 3 + steps
alter vrst dc = 0
delete all
let stop_at = 5.5n + 5n * first
stop when time > $&stop_at
resume

let lo = 0 - range
let hi = range
let vx_now = range
let failed = 0
let k = first
while k lt strobes
  let last = length(time) - 1
  let decision = v(outp)[last] gt half
  let expected = -1
  if k lt first + 2
    let expected = 1
  end
  if k eq first + 2
    let expected = 0
  end
  if (expected ge 0) and (decision ne expected)
    echo "offset search failed: vx of +-40 mV does not give a high and a low decision"
    let failed = 1
    break
  end
  if k gt first + 2
    if decision
      let hi = vx_now
    else
      let lo = vx_now
    end
  end
  if k eq strobes - 1
    break
  end
  let k = k + 1
  if k eq first + 2
    let vx_now = lo
  end
  if k gt first + 2
    let vx_now = (lo + hi) / 2
  end
  alter vx dc = vx_now
  delete all
  let stop_at = 5.5n + 5n * k
  stop when time > $&stop_at
  resume
end
if failed
  quit 1
end

* threshold in v(inp) - v(rep), read just before the last rising edge.
* the transient runs to its end, because a paused one stalls the next
* after a reset
delete all
resume
let edge_at = 2.45n + 5n * k
let before_edge = time lt edge_at
let edge = mean(before_edge) * length(before_edge) - 1
let threshold = v(inp)[edge] - v(rep)[edge] + (lo + hi) / 2 - vx_now
let offset_mv = threshold * 1000
echo "offset_mv = $&offset_mv"

* integration time: the common mode of xp and xn falls one latch nfet
* threshold below vdd; the first point past the level, interpolated
let drain_cm = (v(xcmp.xp) + v(xcmp.xn)) / 2
let cm_level = supply - latch_vth
let points = length(time)
let crossed = (time gt edge_at) * (drain_cm lt cm_level)
let after = points - vecmax(crossed * (points - vector(points)))
let before = after - 1
let cm_at = time[before] + (time[after] - time[before]) * (drain_cm[before] - cm_level) / (drain_cm[before] - drain_cm[after])
let t_int = cm_at - edge_at
let t_int_ns = t_int * 1e9
echo "integration time $&t_int_ns ns"
let half_at = edge_at + t_int / 2
meas tran xp_half find v(xcmp.xp) at=$&half_at
meas tran xn_half find v(xcmp.xn) at=$&half_at
meas tran tail_half find v(xcmp.tail) at=$&half_at
meas tran inp_half find v(inp) at=$&half_at
meas tran rep_half find v(rep) at=$&half_at
alter vnoise_inp dc = inp_half
alter vnoise_inn dc = rep_half
alter vnoise_dp dc = xp_half
alter vnoise_dn dc = xn_half
alter vrst dc = supply
alter vx dc = 0

* tail current that holds the tail at its transient voltage (secant)
let current_a = 50u
let current_b = 150u
alter inoise_tail dc = current_a
op
set result_plot = $curplot
setplot $tran_a
let tail_a = {$result_plot}.v(noise_tail)
let iteration = 0
let error = 1
while (iteration lt 20) and (abs(error) gt 1u)
  alter inoise_tail dc = current_b
  op
  set result_plot = $curplot
  setplot $tran_a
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
  quit 1
end
alter inoise_tail dc = current_a

* input noise of the pair from 1 MHz to 1/(2 t_int), one value a strobe
let f_high = 1 / (2 * t_int)
noise v(noise_out) vnoise_inp dec 50 1meg $&f_high
set noise_plot = $curplot
setplot $tran_a
let strobe_noise_uv = {$noise_plot}.inoise_total * 1e6
echo "strobe_noise_uv = $&strobe_noise_uv"

* frozen noise of top minus rep in the reset state
noise v(top,rep) vvcm dec 20 1k 100g
set noise_plot = $curplot
setplot $tran_a
let frozen_noise_uv = {$noise_plot}.onoise_total * 1e6
echo "frozen_noise_uv = $&frozen_noise_uv"

* noise of top alone in the reset state, each device's share to top_noise.txt
* for the check of the reset devices' share against kt/c from the weights
noise v(top) vvcm dec 20 1k 100g 1
set noise_plot = $curplot
print all > top_noise.txt
setplot $tran_a
let top_noise_uv = {$noise_plot}.onoise_total * 1e6
echo "top_noise_uv = $&top_noise_uv"

* calibration transient with both noise sources on
let sigma = strobe_noise_uv * 1e-6
alterparam strobe_sigma = $&sigma
let sigma = frozen_noise_uv * 1e-6
alterparam frozen_sigma = $&sigma
alterparam clock_start = 1
reset

* the pair is switched off, because a biased pair stalls the solver at the
* first stop of this transient
alter vnoise_inp dc = 0
alter vnoise_inn dc = 0
alter vnoise_dp dc = 0
alter vnoise_dn dc = 0
alter inoise_tail dc = 0
alter vx dc = 0
alter vrst dc = supply
save v(top) v(rep) v(inp) v(vcm) v(strobe_noise) v(frozen_noise) v(rst) v(xdut.xtrim.t)
+ v(xdut.xladder.n0) v(xdut.xladder.n1) v(xdut.xladder.n2) v(xdut.xladder.n3) v(xdut.xladder.n4)
+ v(xdut.xladder.n5) v(xdut.xladder.n6) v(xdut.xladder.n7) v(xdut.xladder.n8) v(xdut.xladder.n9)
+ v(xdut.p0) v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7)
+ v(xdut.p8) v(xdut.p9) v(xdut.p10)

* the comparator is clocked in the last two cycles of every reset window of
* the trim and bit weight measurements, and the reset opens during its last
* clock fall, as in the dac_offset bench that centres the trim. the windows
* follow from the fixed counts of cycles below
let k_strobes = 9
let count_strobes = 31
let window = 80
let releases = vector(16)
let releases[0] = window
let releases[1] = releases[0] + 7 * k_strobes + 3 * count_strobes + window
let at = releases[1] + 2
let slot = 2
let i = 4
while i le 10
  foreach up 0 1
    let releases[slot] = at + window
    let at = releases[slot] + 1 + i * k_strobes
    let slot = slot + 1
  end
  let i = i + 1
end
let edges = vector(256)
let slot = 0
while slot lt 16
  let release_at = 5n * releases[slot] + 2.5n
  let first = 16 * slot
  let edges[first] = release_at - 7.6n
  let edges[first + 1] = 0
  let edges[first + 2] = release_at - 7.5n
  let edges[first + 3] = supply
  let edges[first + 4] = release_at - 5.05n
  let edges[first + 5] = supply
  let edges[first + 6] = release_at - 4.95n
  let edges[first + 7] = 0
  let edges[first + 8] = release_at - 2.6n
  let edges[first + 9] = 0
  let edges[first + 10] = release_at - 2.5n
  let edges[first + 11] = supply
  let edges[first + 12] = release_at - 0.05n
  let edges[first + 13] = supply
  let edges[first + 14] = release_at + 0.05n
  let edges[first + 15] = 0
  let slot = slot + 1
end
alter @vclk_windows[pwl] = [ $&edges ]

* cycle c runs from 5 ns c; every read and every change is at 2.5 ns into
* a cycle, so a change has one whole cycle before the next strobe. every
* release must fall on the cycle that the clock of the windows assumed
let stop_at = 5n * window + 2.5n
stop when time > $&stop_at
tran 1n 14u 0 1n
set tran_b = $curplot
let vcm_level = v(vcm)[0]
let supply = {$tran_a}.supply
let threshold = {$tran_a}.threshold
let offset_mv = {$tran_a}.offset_mv
let strobe_noise_uv = {$tran_a}.strobe_noise_uv
let frozen_noise_uv = {$tran_a}.frozen_noise_uv
let top_noise_uv = {$tran_a}.top_noise_uv
let k_strobes = {$tran_a}.k_strobes
let count_strobes = {$tran_a}.count_strobes
let window = {$tran_a}.window
let releases = {$tran_a}.releases
let c = window
let release_index = 1

* trim search over seven bits, one k-majority a trial code. top - rep at
* this release, clock edge included, is the reference of every later one
let last = length(time) - 1
let reference = v(top)[last] - v(rep)[last]
alter vrst dc = 0
let level = v(frozen_noise)[length(time) - 1]
alter vx dc = level
let code = 0
let bit = 6
while bit ge 0
  let trial = code + 2^bit
  foreach index 0 1 2 3 4 5 6
    let level = supply * (floor(trial / 2^$index) - 2 * floor(trial / 2^($index + 1)))
    alter vt$index dc = level
  end
  let highs = 0
  let m = 0
  while m lt k_strobes
    let c = c + 1
    delete all
    let stop_at = 5n * c + 2.5n
    stop when time > $&stop_at
    resume
    let last = length(time) - 1
    let highs = highs + ((v(inp)[last] - v(rep)[last] + v(strobe_noise)[last]) gt threshold)
    let m = m + 1
  end
  if highs gt k_strobes / 2
    let code = trial
  end
  let bit = bit - 1
end
let search_code = code

* count at three codes around the flip, inside the range; the share of
* high decisions nearest one half picks the code
let trim_code = search_code
let best = 1
let base = search_code - 1
if base lt 0
  let base = 0
end
if base gt 124
  let base = 125
end
foreach shift 0 1 2
  let trial = base + $shift
  if 1
    foreach index 0 1 2 3 4 5 6
      let level = supply * (floor(trial / 2^$index) - 2 * floor(trial / 2^($index + 1)))
      alter vt$index dc = level
    end
    let highs = 0
    let m = 0
    while m lt count_strobes
      let c = c + 1
      delete all
      let stop_at = 5n * c + 2.5n
      stop when time > $&stop_at
      resume
      let last = length(time) - 1
      let highs = highs + ((v(inp)[last] - v(rep)[last] + v(strobe_noise)[last]) gt threshold)
      let m = m + 1
    end
    let share = highs / count_strobes
    echo "trim code $&trial share of high decisions $&share"
    if abs(share - 0.5) lt best
      let best = abs(share - 0.5)
      let trim_code = trial
    end
  end
end
foreach index 0 1 2 3 4 5 6
  let level = supply * (floor(trim_code / 2^$index) - 2 * floor(trim_code / 2^($index + 1)))
  alter vt$index dc = level
end
echo "search_code = $&search_code"
echo "trim_code = $&trim_code"

* residue after a fresh reset with the code held, two cycles after release
alter vrst dc = supply
let c = c + window
if c ne releases[release_index]
  echo "calibration sequence failed: release in cycle $&c, the clock assumed another"
  quit 1
end
let release_index = release_index + 1
delete all
let stop_at = 5n * c + 2.5n
stop when time > $&stop_at
resume
alter vrst dc = 0
let c = c + 2
delete all
let stop_at = 5n * c + 2.5n
stop when time > $&stop_at
resume
let last = length(time) - 1
let trim_residue = v(top)[last] - v(rep)[last] - threshold
let trim_residue_mv = trim_residue * 1000
echo "trim_residue_mv = $&trim_residue_mv"

* bit weight estimation, b4 to b10, down then up. down: reset with b_i
* high, b_i low, the bits below tried high and kept on a low decision.
* up: reset with b_i low and the bits below high, b_i high, the bits below
* tried low and kept low on a high decision. a value of 1 in the file
* marks a bit that counts toward w_i.
echo "# bit direction, then a(i,j) from j = i-1 down to 0; 1 marks a bit that counts toward w_i" > decisions.txt
let bits = vector(11) * 0
let reset_residue = 0
let lowest = vcm_level
let i = 4
while i le 10
  foreach up 0 1
    * reset state
    let bits = bits * 0
    if $up eq 0
      let bits[i] = 1
    else
      let j = 0
      while j lt i
        let bits[j] = 1
        let j = j + 1
      end
    end
    alter vrst dc = supply
    foreach index 0 1 2 3 4 5 6 7 8 9 10
      let level = supply * bits[$index]
      alter vb$index dc = level
    end
    let c = c + window
    if c ne releases[release_index]
      echo "calibration sequence failed: release in cycle $&c, the clock assumed another"
      quit 1
    end
    let release_index = release_index + 1
    delete all
    let stop_at = 5n * c + 2.5n
    stop when time > $&stop_at
    resume

    * release with a new frozen value, then b_i moves
    let last = length(time) - 1
    let residue = abs(v(top)[last] - v(rep)[last] - reference)
    if residue gt reset_residue
      let reset_residue = residue
    end
    let start_at = time[last]
    alter vrst dc = 0
    let level = v(frozen_noise)[last]
    alter vx dc = level
    let c = c + 1
    delete all
    let stop_at = 5n * c + 2.5n
    stop when time > $&stop_at
    resume
    let bits[i] = 1 - bits[i]
    let level = supply * bits[i]
    alter vb$&i dc = level

    * the bits below, one k-majority each
    let a = vector(i) * 0
    let j = i - 1
    while j ge 0
      let bits[j] = 1 - bits[j]
      let level = supply * bits[j]
      alter vb$&j dc = level
      let highs = 0
      let m = 0
      while m lt k_strobes
        let c = c + 1
        delete all
        let stop_at = 5n * c + 2.5n
        stop when time > $&stop_at
        resume
        let last = length(time) - 1
        let highs = highs + ((v(inp)[last] - v(rep)[last] + v(strobe_noise)[last]) gt threshold)
        let m = m + 1
      end
      let high = highs gt k_strobes / 2
      let counts = 1 - high
      if $up eq 1
        let counts = high
      end
      if counts eq 0
        let bits[j] = 1 - bits[j]
        let level = supply * bits[j]
        alter vb$&j dc = level
      end
      let a[i - 1 - j] = counts
      let j = j - 1
    end
    if $up eq 0
      echo $&i down $&a >> decisions.txt
      echo decisions $&i down $&a
    else
      echo $&i up $&a >> decisions.txt
      echo decisions $&i up $&a
    end

    * lowest floating node over the measurement
    let last = length(time) - 1
    let span = time ge start_at
    foreach node xdut.xladder.n0 xdut.xladder.n1 xdut.xladder.n2 xdut.xladder.n3 xdut.xladder.n4 xdut.xladder.n5 xdut.xladder.n6 xdut.xladder.n7 xdut.xladder.n8 xdut.xladder.n9 top rep xdut.xtrim.t
      let level = vecmin(v($node) * span + 10 * (1 - span))
      if level lt lowest
        let lowest = level
      end
    end
  end
  let i = i + 1
end
let reset_residue_mv = reset_residue * 1000
let lowest_node_mv = lowest * 1000
echo "reset_residue_mv = $&reset_residue_mv"
echo "lowest node of the measurements $&lowest_node_mv mV"

* analog weights: after a short reset with every bit low, bit k steps up
* and the settled step of top over that of its plate is read 20 ns later;
* then after a reset with bit k high it steps down. the weight is the mean
* of both, because the capacitance at top falls as top rises, so that the
* rising step of b10 is 3 w0 larger than the falling one at ss
let bits = bits * 0
foreach index 0 1 2 3 4 5 6 7 8 9 10
  alter vb$index dc = 0
end
let analog = vector(11) * 0
let w0_volts = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10
  foreach up 1 0
    let held = supply * (1 - $up)
    alter vb$k dc = held
    alter vrst dc = supply
    let c = c + 4
    delete all
    let stop_at = 5n * c + 2.5n
    stop when time > $&stop_at
    resume
    alter vrst dc = 0
    let c = c + 1
    delete all
    let stop_at = 5n * c + 2.5n
    stop when time > $&stop_at
    resume
    let last = length(time) - 1
    let top_before = v(top)[last]
    let plate_before = v(xdut.p$k)[last]
    let moved = supply * $up
    alter vb$k dc = moved
    let c = c + 4
    delete all
    let stop_at = 5n * c + 2.5n
    stop when time > $&stop_at
    resume
    let last = length(time) - 1
    let analog[$k] = analog[$k] + 0.5 * (v(top)[last] - top_before) / (v(xdut.p$k)[last] - plate_before)
    if $k eq 0
      let w0_volts = w0_volts + 0.5 * abs(v(top)[last] - top_before)
    end
  end
  alter vb$k dc = 0
end
let w0_mv = w0_volts * 1000
echo "w0_mv = $&w0_mv"
echo "# analog weights, mean of the rising and falling settled steps of top over the step of the plate" > analog.txt
foreach k 0 1 2 3 4 5 6 7 8 9 10
  let value = analog[$k]
  echo "$k $&value" >> analog.txt
end
let b4_range_w0 = (analog[0] + analog[1] + analog[2] + analog[3] - analog[4]) / analog[0]
echo "b4_range_w0 = $&b4_range_w0"

echo "# figures of the calib run for the engine and the budget" > calib.txt
echo "k_strobes $&k_strobes" >> calib.txt
echo "trim_code $&trim_code" >> calib.txt
echo "w0_mv $&w0_mv" >> calib.txt
echo "offset_mv $&offset_mv" >> calib.txt
echo "trim_residue_mv $&trim_residue_mv" >> calib.txt
echo "reset_residue_mv $&reset_residue_mv" >> calib.txt
echo "strobe_noise_uv $&strobe_noise_uv" >> calib.txt
echo "frozen_noise_uv $&frozen_noise_uv" >> calib.txt
echo "top_noise_uv $&top_noise_uv" >> calib.txt
echo "seed $rndseed" >> calib.txt
echo "b4_range_w0 $&b4_range_w0" >> calib.txt
echo "lowest_node_mv $&lowest_node_mv" >> calib.txt
.endc
.end
