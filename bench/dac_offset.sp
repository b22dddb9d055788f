dac_offset: input of the comparator at which it flips when it sits on the dac

* the comparator compares top and rep, with a dc source vx in series with
* inp. after a 40 ns reset the bits stay low and the clock runs on; the
* control script stops 0.5 ns after each clock fall, reads outp, alters vx
* and resumes, bisecting vx over +-40 mV. the offset is top - rep + vx at
* the flip, read just before the rising edge. the comparator's own offset
* is the cmp bench's; the difference is what the kick does on the dac.
xdac 0 0 0 0 0 0 0 0 0 0 0 rst t6 t5 t4 t3 t2 t1 t0 top rep vcm vref vdd 0 cxdac
xcmp inp rep clk outp outn vdd 0 strongarm
vx inp top 0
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
vclk clk 0 pulse(0 {vdd} 2.45n 0.1n 0.1n 2.4n 5n)
vrst rst 0 pwl(0 {vdd} 40n {vdd} 40.05n 0)

.control
set num_threads=1
option reltol=1e-4 method=gear
let range = 40m
let steps = 11
let first = 8
let strobes = first + 2 + steps
alter vx dc = range
let stop_at = 5.5n + 5n * first
stop when time > $&stop_at
tran 10p 400n

let supply = v(vdd)[0]
let half = supply / 2
let lo = 0 - range
let hi = range
let failed = 0
let k = first
let vx = range
let input = 0
echo "strobe, vx in mV, top - rep before the edge in mV, decision (outp)"
while 1
  let last = length(time) - 1
  let decision = v(outp)[last] gt half
  let edge_at = 2.45n + 5n * k
  let before_edge = time lt edge_at
  let edge = mean(before_edge) * length(before_edge) - 1
  let difference = v(top)[edge] - v(rep)[edge]
  let seen = v(inp)[edge] - v(top)[edge]
  let vx_mv = vx * 1000
  let difference_mv = difference * 1000
  echo "strobe $&k vx $&vx_mv top-rep $&difference_mv decision $&decision"
  if abs(seen - vx) gt 1u
    echo "strobe $&k did not see its input"
    let failed = 1
  end
  if k eq first
    if decision ne 1
      let failed = 1
    end
  end
  if k eq first + 1
    if decision ne 0
      let failed = 1
    end
  end
  if failed
    echo "offset search failed: vx of +-40 mV does not give a high and a low decision"
    break
  end
  if k gt first + 1
    if decision
      let hi = vx
    else
      let lo = vx
    end
    let input = difference
  end
  if k eq strobes - 1
    break
  end
  let k = k + 1
  if k eq first + 1
    let vx = lo
  else
    let vx = (lo + hi) / 2
  end
  alter vx dc = vx
  delete all
  let stop_at = 5.5n + 5n * k
  stop when time > $&stop_at
  resume
end

if failed eq 0
  let dac_offset_mv = (input + (lo + hi) / 2) * 1000
  let width_mv = (hi - lo) * 1000
  echo "flip found within an interval of $&width_mv mV of vx"
  echo "dac_offset_mv = $&dac_offset_mv"
end

* trim code search, two strobes a code: the first settles rep after the
* code moves, the second decides
if failed eq 0
  alter vx dc = 0
  let code = 0
  let trial = 64
  let bit = 6
  let k = k + 1
  while bit ge 0
    foreach index 0 1 2 3 4 5 6
      let level = supply * (floor((code + 2^bit) / 2^$index) - 2 * floor((code + 2^bit) / 2^($index + 1)))
      alter vt$index dc = level
    end
    let k = k + 2
    delete all
    let stop_at = 5.5n + 5n * k
    stop when time > $&stop_at
    resume
    let last = length(time) - 1
    let decision = v(outp)[last] gt half
    let trial = code + 2^bit
    echo "trim code $&trial decision $&decision"
    if decision
      let code = code + 2^bit
    end
    let bit = bit - 1
  end
  let trim_code = code
  echo "trim_code = $&trim_code"

  * rep at the flip code and at both ends, each read just before a rising edge
  compose ends values 0 0 0
  let slot = 0
  foreach reading flip low high
    let target = trim_code
    if slot eq 1
      let target = 0
    end
    if slot eq 2
      let target = 127
    end
    foreach index 0 1 2 3 4 5 6
      let level = supply * (floor(target / 2^$index) - 2 * floor(target / 2^($index + 1)))
      alter vt$index dc = level
    end
    let k = k + 2
    delete all
    let stop_at = 2.4n + 5n * k
    stop when time > $&stop_at
    resume
    let last = length(time) - 1
    let ends[slot] = v(rep)[last]
    let slot = slot + 1
  end
  let trim_low_mv = (ends[0] - ends[1]) * 1000
  let trim_high_mv = (ends[2] - ends[0]) * 1000
  let trim_margin_mv = trim_low_mv
  if trim_high_mv lt trim_low_mv
    let trim_margin_mv = trim_high_mv
  end
  echo "rep at the flip code: $&trim_low_mv mV above code 0, $&trim_high_mv mV below code 127"
  echo "trim_margin_mv = $&trim_margin_mv"
end
.endc
.end
