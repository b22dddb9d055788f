read: all sixteen words of rom16x12 in one transient, checked against rom/contents.hex

* clk rises at 5 ns + 10 ns k (50 % at 5.05 ns + 10 ns k) and falls 5 ns
* later. the address of word w is applied at 5.2 ns + 10 ns w, just after
* edge w, so that the latches take it at edge w + 1 and the word is read in
* the high phase after that edge (DR12). edge 0 reads word 15, the address
* at the start, so that every read follows another one.
.include $ROOT/bench/read_expected.sp
xdut a0 a1 a2 a3 clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 vdd 0 rom16x12
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 0.1n 0.1n 4.9n 10n)
va0 a0 0 pulse({vdd} 0 5.2n 0.1n 0.1n 9.9n 20n)
va1 a1 0 pulse({vdd} 0 5.2n 0.1n 0.1n 19.9n 40n)
va2 a2 0 pulse({vdd} 0 5.2n 0.1n 0.1n 39.9n 80n)
va3 a3 0 pulse({vdd} 0 5.2n 0.1n 0.1n 79.9n 160n)
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f
cq8 q8 0 20f
cq9 q9 0 20f
cq10 q10 0 20f
cq11 q11 0 20f

.control
set num_threads=1
tran 10p 170n 0 20p

let half = vecmax(v(vdd)) / 2
let index = vector(length(time))
let previous = vector(12)
let words_ok = 0
let bit_errors = 0
let access = 0
let timed = 0
let expected_words = vector(16)
foreach w 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let expected_words[$w] = expected_$w
end

* read 0 is edge 0 and only sets the previous bits of word 0
foreach read 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let word = $read - 1
  let edge_at = 5.05n + 10n * $read
  * sampled 0.1 ns before the falling edge starts
  let sample_at = 9.9n + 10n * $read
  let after = vecmin(index + length(time) * (time lt sample_at))
  let before = after - 1
  let fraction = (sample_at - time[before]) / (time[after] - time[before])
  if word ge 0
    let expected = expected_words[word]
  end
  let value = 0
  let errors = 0
  let slowest = 0
  let changed = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
    let q = v(q$bit)
    let sample = q[before] + (q[after] - q[before]) * fraction
    let high = sample gt half
    let value = value + high * 2 ^ $bit
    if word ge 0
      let stored = floor(expected / 2 ^ $bit) - 2 * floor(expected / 2 ^ ($bit + 1))
      if high ne stored
        let errors = errors + 1
      end
      if high ne previous[$bit]
        * the last point on the old side of half before the sample, then
        * the crossing between it and the next point; none means that the
        * bit moved before the edge, which counts as no time
        let side = (q - half) * (2 * high - 1)
        let last = vecmax((time gt edge_at) * (time lt sample_at) * (side le 0) * index)
        let delay = 0
        if last gt 0
          let crossing = time[last] + (time[last + 1] - time[last]) * side[last] / (side[last] - side[last + 1])
          let delay = crossing - edge_at
        end
        let changed = 1
        if delay gt slowest
          let slowest = delay
        end
      end
    end
    let previous[$bit] = high
  end
  if word ge 0
    let bit_errors = bit_errors + errors
    if errors eq 0
      let words_ok = words_ok + 1
    end
    let slowest_ns = slowest * 1e9
    if changed eq 0
      echo "word $&word read $&value expected $&expected errors $&errors, no bit changed"
    else
      echo "word $&word read $&value expected $&expected errors $&errors access $&slowest_ns ns"
      let timed = 1
      if slowest gt access
        let access = slowest
      end
    end
  end
end

echo "words_ok = $&words_ok"
echo "bit_errors = $&bit_errors"
if timed eq 1
  let access_ns = access * 1e9
  echo "access_ns = $&access_ns"
else
  echo "no bit changed between words, so no access time"
end
.endc
.end
