# Reset study of the C-xC ladder

Every floating node n0 to n9, `top`, `rep` and the trim node `t` of `cxdac` is reset to `vcm` by one `nfet_01v8_lvt` of W = 2 um, L = 0.35 um with its gate on `rst`, and there are no bridge switches (the architecture, Capacitor network). The reset window is 80 cycles of 5 ns (400 ns), and the comparator is clocked in the last two of them, cycles 79 and 80. At that window the `reset` bench gives a residue of 1.8e-4 LSB at ss, 6.2e-4 LSB at ss, -40 C, and 0 at tt and ff to the precision that the bench prints (runs 9 and 11). Its droop is 0.046 LSB at ff, 125 C and 0.014 LSB at ss, 125 C (run 11). The limit of both rows is 0.1 LSB.

This study chose that device. It sized the device and its window against three rows: the reset residue after the calibration's worst transitions and from the rails (DR6, DR15), the leakage droop in the lowest-node calibration state (DR13), and the shift of the link ratios by the device's capacitance. The residue limit is 0.1 LSB at `top` at ss 125 C, ss -40 C, tt and ff. The droop limit is 0.1 LSB over one conversion at ss and ff, 125 C.

The study chose a window of 22 cycles (110 ns), with the comparator clocked in cycles 21 and 22. Runs 1 to 5 and the sections Method to Not covered are the study's record at 22 cycles, made on the ladder of that time. At 22 cycles the largest residue at `top` was 0.038 LSB (ss -40 C), the droop 0.054 LSB (ff 125 C), and the smaller ratio margin 0.0101 (ff, link 1) against 0.0114 for the drawn ladder (run 1). The rail cases of these runs put only `top` and `rep` on the rails, because the force switches of n0 to n9 reached no source. With every node on the rails the same device needs 61 cycles at ss, -40 C, as in the `reset` bench. The last section, Rail case of the study, gives the runs that show this.

## Runs

All commands run from the repository root after `make` and `make headers`, which write the extracted ladder and the corner headers that the study reads (options `-ladder` and `-headers`). Each run uses one ngspice thread per job and two jobs at a time. Runs 1 to 5 ran on the ladder and the study deck of commit c706ba6, and runs 6 to 11 on the ladder, the cells and the study deck of commit a9e1343.

| run | command | time |
|---|---|---|
| 1 | `tclsh design/reset_study.tcl` | 14 min 15 s on two cores |
| 2 | `tclsh design/reset_study.tcl -window 40 -candidates "lvt_2_0.35 lvt_2.5_0.35 lvt_3_0.35 lvt_2_0.35_bridge_1_0.35" -corners "$(echo ff_hot_m{1..10})"` | 2 min 19 s |
| 3 | `tclsh design/reset_study.tcl -window 40 -candidates "lvt_2_0.35 lvt_2_0.35_bridge_1_0.35" -corners "$(echo ss_cold_m{1..10})"` | 1 min 14 s |
| 4 | `tclsh design/reset_study.tcl -window 22 -candidates lvt_2_0.35 -work build/reset_confirm -out build/reset_confirm.txt -at 22` | 15 s |
| 5 | the loop below | 2 min 10 s |
| 6 | `tclsh design/reset_study.tcl -candidates lvt_2_0.35 -work build/reset_rails -out build/reset_rails.txt -at 80` | 28 s |
| 7 | run 6 with the study deck of commit fead6b4 (`git show fead6b4:design/reset_study.sp`) in place of `design/reset_study.sp`, with `-work build/reset_record -out build/reset_record.txt` | 28 s |
| 8 | the run deck of run 9 with every node written out, described below | 12 s a temperature |
| 9 | `signoff sim signoff/cxdac.toml reset --corner ss --at temp=-40 --samples 0` | 31 s |
| 10 | `signoff sim signoff/cxdac.toml reset --corner ss --at temp=-40 --at window=110n --samples 0` | 29 s |
| 11 | `signoff sim signoff/cxdac.toml reset --samples 0 -j 2` | 1 min 22 s |

```sh
make build/ratio/parasitic.txt
for w in 1 1.5 2 2.5 3 4; do
  a=$(echo "0.29*$w" | bc -l); p=$(echo "2*($w+0.29)" | bc -l)
  sed "s/w=1 l=0.15 .*/w=$w l=0.35 ad=$a as=$a pd=$p ps=$p/" design/device.sp > build/device_$w.sp
  tclsh design/device.tcl -deck build/device_$w.sp -out build/device_$w.txt -work build/device_$w
  tclsh design/ratio.tcl -device build/device_$w.txt
done
```

Runs 1 to 3 write the table `design/reset_study.txt`; each rewrites it from every result in `build/reset_study`, so after run 3 it holds all three. Runs 2 and 3 use bash brace expansion for the ten seeds. The driver writes, for each candidate and corner, a folder `build/reset_study/CANDIDATE/CORNER` with `weights.sp` and `reset_study.sp`; each deck runs again with plain `ngspice -b` from inside that folder.

Runs 6 and 7 write their tables to `build`, not to `design/reset_study.txt`. Run 8 takes the run deck and `cells.spice` that run 9 leaves under `spec/reset` in its output folder and replaces the control section with one transient of 400 ns for each polarity of the rails, which writes every node. The settling time of a node is the last time it lies 0.1 LSB or more from `vcm`, with the bench's own LSB (5.01 mV at ss, -40 C). The same deck with `.temp 125` gives the figures at ss, 125 C. This deck is not kept in the repository.

## Method

Each job first runs `design/reset_weights.sp`, the weights bench of the record on the candidate's ladder alone, with `rb` on `vss`. `bench/weights.sp` now runs on `cxdac` with the comparator. The drawn devices are removed from the extracted ladder, and each candidate's devices are placed on n0 to n9, `top` and `rep`. A bridge candidate adds one lvt nfet with its gate on `rst` across each xC, from n_k to n_k+1 and from n9 to `top`. Device areas are those of one finger with 0.29 um diffusions (ad = 0.29 W, pd = 2 (W + 0.29)), as for the drawn 1 um device.

The corners are tt (1.8 V, 27 C), ss (1.62 V, 125 C, cap high), ff (1.98 V, -40 C, cap low), ss -40 C at 1.62 V and ff 125 C at 1.98 V. The weights at the job's corner give the LSB (vdd times their sum over 256, 5.42 mV at ss and 6.32 mV at ff for the chosen device in run 1), the ratio extremes, and the decisions of the calibration sequence.

The study deck then runs one transient with the bottom plates driven by sources through 1 kOhm and with rst and the plates changing on 5 ns cycles.

1. Offset trim and its check with the code held: two resets with every bit low.
2. For b4 to b10, the down measurement (reset with b_i high, b_i switched low, the bits below tried high one per cycle) and the up measurement (reset with b_i low and the bits below high, b_i switched high, the bits below tried low). The decisions are those a comparator takes on that corner's weights.
3. Eleven resets with every bit low, each followed by one bit's settled step, and a reset after the last step.
4. Four rail cases: every floating node, `top` and `rep` are forced for one cycle by ideal switches to vss, to vdd, and alternately (n0 at vss or at vdd first), and released as rst rises. In runs 1 to 5 the switches of n0 to n9 reached no source, so only `top` and `rep` were forced (Rail case of the study).
5. The droop state below.

At each reset the plates move to the next reset state as rst rises, so every node starts from where the previous measurement left it. The residue |v - vcm| of every node is read at the end of each cycle of a 160-cycle window; a window of N cycles ends at the N-th mark. The window of a candidate is the shortest N after which `top` stays below 0.1 LSB at ss, ss -40 C, tt and ff. Run 4 repeats the sequence with real 22-cycle windows and gives the same residue at `top` (0.0385 LSB at ss -40 C, against 0.0384 LSB at the 22nd mark in run 1).

The droop state is the measurement of b10 upwards: reset with b10 low and b9 to b0 high, then b10 high, b9, b8 and b7 low (all three kept), and b6 low on trial, one cycle each, with b5 to b0 still high. The droop is the change of `top` from one cycle after the b6 step over 55 ns. In run 1, n7 in this state is the lowest node of the whole calibration for every candidate at ss and for all but three at ff 125 C (-0.140 V for the drawn device and -0.145 V for the chosen one at ff 125 C). For lvt 4/0.5 and the two bridged 2 um candidates at ff 125 C, n1 goes lower (-0.164 to -0.170 V) in the b0 trial of the same measurement, when the decisions have kept b1 low. That state lasts one cycle and n1 is nine links from `top`, against three for n7, so the n7 state stays the droop case.

## Candidates

These are the study's record at 22 cycles. Its rail cases forced only `top` and `rep`, so the rails column and the window hold for the calibration transitions alone. Window in cycles of 5 ns and in ns; residue of `top` in LSB at that window; droop in LSB; ratio extremes over tt, ss and ff and the smaller margin to the window [1.834008, 1.909091]. For every candidate that margin is r_max minus the largest ratio, which is at ff, link 1 (link 2 for the two bridged 2 um candidates). All figures are from run 1. A figure past its limit is marked (fails).

| reset device, W/L in um | bridges, W/L | window | every node and `rep` closed | ss 125 C | ss -40 C | tt | ff | droop ss 125 C | droop ff 125 C | ratio min / max | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| lvt 1/0.15 (drawn) | none | 103 (515 ns) | 117 | 4.5e-5 | 0.095 | 1.2e-5 | 1.6e-5 | 0.0058 | 0.062 | 1.84631 / 1.89770 | 0.0114 |
| lvt 1/0.15 (drawn) | none | 2 (10 ns) | - | 91 (fails) | 135 (fails) | 20 (fails) | 0.48 (fails) | 0.0058 | 0.062 | 1.84631 / 1.89770 | 0.0114 |
| lvt 1/0.15 (drawn) | none | 10 (50 ns) | - | 8.9 (fails) | 88 (fails) | 0.019 | 2.9e-5 | 0.0058 | 0.062 | 1.84631 / 1.89770 | 0.0114 |
| lvt 1/0.15 (drawn) | none | 20 (100 ns) | - | 0.50 (fails) | 53 (fails) | 4.3e-5 | 2.8e-5 | 0.0058 | 0.062 | 1.84631 / 1.89770 | 0.0114 |
| lvt 1/0.15 (drawn) | none | 40 (200 ns) | - | 0.011 | 20 (fails) | 1.7e-5 | 2.4e-5 | 0.0058 | 0.062 | 1.84631 / 1.89770 | 0.0114 |
| lvt 1.5/0.15 | none | 52 (260 ns) | 59 | 4.3e-5 | 0.090 | 2.3e-5 | 1.9e-5 | 0.0116 | 0.189 (fails) | 1.84708 / 1.89823 | 0.0109 |
| lvt 2/0.15 | none | 34 (170 ns) | 39 | 5.0e-5 | 0.087 | 5.0e-5 | 2.0e-5 | 0.0180 | 0.324 (fails) | 1.84788 / 1.89900 | 0.0101 |
| lvt 3/0.15 | none | 20 (100 ns) | 23 | 7.3e-5 | 0.082 | 3.4e-5 | 6.5e-5 | 0.0312 | 0.589 (fails) | 1.84945 / 1.90026 | 0.0088 |
| lvt 1/0.25 | none | 69 (345 ns) | 75 | 1.9e-4 | 0.094 | 4.4e-5 | 3.1e-5 | 0.0047 | 0.021 | 1.84631 / 1.89763 | 0.0115 |
| lvt 1/0.35 | none | 49 (245 ns) | 54 | 0.0055 | 0.092 | 1.1e-4 | 6.1e-5 | 0.0068 | 0.024 | 1.84629 / 1.89755 | 0.0115 |
| lvt 1/0.5 | none | 50 (250 ns) | 55 | 0.021 | 0.091 | 1.7e-4 | 9.9e-5 | 0.0073 | 0.023 | 1.84631 / 1.89770 | 0.0114 |
| lvt 1/1 | none | 69 (345 ns) | 77 | 0.065 | 0.094 | 2.8e-4 | 2.5e-4 | 0.0069 | 0.021 | 1.84630 / 1.89770 | 0.0114 |
| lvt 2/0.35 | none | 20 (100 ns) | 22 | 0.010 | 0.077 | 2.5e-4 | 1.8e-4 | 0.0163 | 0.054 | 1.84788 / 1.89900 | 0.0101 |
| **lvt 2/0.35, chosen** | none | **22 (110 ns)** | - | 0.0052 | 0.038 | 2.4e-4 | 1.8e-4 | 0.0163 | 0.054 | 1.84788 / 1.89900 | 0.0101 |
| lvt 2.5/0.35 | none | 15 (75 ns) | 17 | 0.014 | 0.087 | 3.7e-4 | 2.1e-4 | 0.0213 | 0.070 | 1.84866 / 1.89970 | 0.0094 |
| lvt 3/0.35 | none | 12 (60 ns) | 14 | 0.017 | 0.094 | 5.4e-4 | 3.9e-4 | 0.0264 | 0.087 | 1.84945 / 1.90026 | 0.0088 |
| lvt 2/0.5 | none | 21 (105 ns) | 24 | 0.033 | 0.094 | 3.5e-4 | 4.6e-4 | 0.0167 | 0.052 | 1.84788 / 1.89900 | 0.0101 |
| lvt 3/0.5 | none | 14 (70 ns) | 15 | 0.028 | 0.062 | 5.3e-4 | 1.1e-3 | 0.0269 | 0.085 | 1.84946 / 1.90033 | 0.0088 |
| lvt 4/0.5 | none | 10 (50 ns) | 11 | 0.032 | 0.061 | 4.8e-4 | 9.2e-4 | 0.0392 | 0.130 (fails) | 1.85104 / 1.90147 | 0.0076 |
| two lvt 1/0.15 in series | none | not within 160 | not within 160 | 1.5e-4 | 1.97 at 160 (fails) | 2.7e-5 | 1.9e-5 | 0.0038 | 0.025 | 1.84632 / 1.89755 | 0.0115 |
| two lvt 2/0.15 in series | none | 75 (375 ns) | 82 | 1.2e-4 | 0.099 | 6.2e-5 | 1.5e-5 | 0.0105 | 0.075 | 1.84788 / 1.89900 | 0.0101 |
| lvt 1/0.15 | lvt 1/0.15 | 49 (245 ns) | 73 | 1.1e-4 | 0.095 | 5.7e-5 | 3.3e-5 | 0.0068 | 0.056 | 1.84942 / 1.89906 | 0.0100 |
| lvt 1/0.35 | lvt 1/0.35 | 24 (120 ns) | 37 | 2.1e-4 | 0.060 | 1.5e-4 | 1.8e-4 | 0.0072 | 0.020 | 1.84942 / 1.89906 | 0.0100 |
| lvt 1/0.5 | lvt 1/0.5 | 24 (120 ns) | 37 | 8.8e-4 | 0.057 | 5.5e-4 | 3.1e-4 | 0.0077 | 0.021 | 1.84943 / 1.89906 | 0.0100 |
| lvt 2/0.35 | lvt 1/0.35 | 13 (65 ns) | 15 | 7.6e-4 | 0.057 | 3.8e-4 | 2.7e-4 | 0.0170 | 0.053 | 1.85102 / 1.90059 | 0.0085 |
| lvt 2/0.5 | lvt 1/0.5 | 13 (65 ns) | 16 | 0.0075 | 0.095 | 8.1e-4 | 7.3e-4 | 0.0176 | 0.053 | 1.85102 / 1.90055 | 0.0086 |

With mismatch (kit mismatch on, ten seeds each), the droop and the window move as follows.

| candidate | droop ff 125 C, mean and largest of 10 (run 2) | window at ss -40 C, least and largest of 10 (run 3) |
|---|---|---|
| lvt 2/0.35 | 0.055, 0.064 | 18 to 22 cycles |
| lvt 2.5/0.35 | 0.072, 0.081 | not run |
| lvt 3/0.35 | 0.088, 0.099 | not run |
| lvt 2/0.35, bridges lvt 1/0.35 | 0.054, 0.063 | 11 to 15 cycles |

The ratio effect follows the drain capacitance of the device on each node. Run 5 measures it with the bench of the drawn device and puts it into the ladder solve of `make ratio`; the simulated maximum is the `weights` bench on the candidate's ladder in run 1. The drain capacitance hardly depends on L: at ss the bench gives 0.704 fF for the drawn 1/0.15 and run 5 gives 0.705 fF for 1/0.35, so each width is compared with the simulated candidate of that width.

| W, um | drain capacitance tt / ss / ff, fF (run 5) | ff maximum and margin, estimate (run 5) | ff maximum and margin, simulated (run 1) |
|---|---|---|---|
| 1 | 0.632 / 0.705 / 0.562 | 1.897602, 0.0115 | 1.89770 (1/0.15), 0.0114 |
| 1.5 | 0.947 / 1.056 / 0.843 | 1.898235, 0.0109 | 1.89823 (1.5/0.15), 0.0109 |
| 2 | 1.262 / 1.406 / 1.124 | 1.898868, 0.0102 | 1.89900 (2/0.35), 0.0101 |
| 2.5 | 1.577 / 1.756 / 1.405 | 1.899500, 0.0096 | 1.89970 (2.5/0.35), 0.0094 |
| 3 | 1.892 / 2.106 / 1.686 | 1.900133, 0.0090 | 1.90026 (3/0.35), 0.0088 |
| 4 | 2.521 / 2.807 / 2.249 | 1.901398, 0.0077 | 1.90147 (4/0.5), 0.0076 |

Each added femtofarad on every node raises both the ff maximum and the ss minimum by about 0.0023 (run 5), so the device only narrows the margin at r_max. Bridges add two diffusions to each inner node and take 0.0016 more from the margin than the same reset device alone (0.0085 against 0.0101 for 2/0.35, run 1).

## Findings

The short lvt device is weak at ss -40 C. The drawn 1/0.15 needs 103 cycles there, while 1/0.35 needs 49 and 1/0.5 needs 50 at the same width, and both 1/0.25 and 1/1 need 69 (run 1). L = 0.35 um is the fastest of the lengths tried at ss -40 C.

The droop grows with the width and hardly falls with the length beyond 0.25 um: 0.021 to 0.024 LSB at ff 125 C for 1 um of width at L = 0.25 to 1 um, and 0.052 to 0.054 LSB for 2 um (run 1). At L = 0.15 um it is much larger and not proportional to the width (0.062 LSB at 1 um, 0.189 LSB at 1.5 um). The lowest node is -0.140 V for the drawn device at ff 125 C, not the -0.18 V of DR13, and its droop is 0.062 LSB rather than 0.1 LSB.

The rail cases and the calibration transitions need nearly the same window. For the drawn device the calibration needs 103 cycles and the rails 100, and for the chosen one 19 and 20 (run 1). With every node forced, the rails of the chosen device need 56 cycles at `top` and 61 on every node (run 6), so this finding does not hold.

Bridges shorten the window about twice, not 4.6 times (49 to 24 cycles for 1/0.35, 20 to 13 for 2/0.35). They remove the alternating mode, but the uniform settling of the calibration transitions and of the rail cases still runs through the reset devices alone. The replica `rep` has no bridge, so with bridges it keeps the slow reset of its own device: from the rails it is at 0.45 LSB after 13 cycles at ss -40 C for the 2/0.35 device (run 1). Series devices are slow at ss -40 C; two 1/0.15 in series do not close within 160 cycles.

## Choice

The chosen reset is lvt 2/0.35 on every node, with a 22-cycle window. At 20 cycles it closes at all four corners (0.077 LSB at ss -40 C, run 1), and at 22 cycles it closes in all ten mismatch seeds at ss -40 C (run 3). At 22 cycles `top` is at 0.0052 LSB at ss, 0.038 at ss -40 C, 2.4e-4 at tt and 1.8e-4 at ff, every floating node is within 0.079 LSB (n9 at ss -40 C) and `rep` within 1.2e-4 LSB (run 1). Run 4, with real 22-cycle windows, gives 0.0051, 0.0385, 3.1e-4 and 2.4e-4 LSB at `top` at the same corners. Its droop is 0.016 LSB at ss 125 C and 0.054 LSB at ff 125 C, and 0.064 LSB in the worst of ten mismatch seeds (runs 1 and 2). Its ratio margin is 0.0101, 0.0013 below the drawn ladder's. It changes one device's size in two netlists and adds no device or net.

The shorter windows cost margin elsewhere. Lvt 3/0.35 closes in 12 cycles, but its droop is 0.087 LSB and reaches 0.099 LSB in ten seeds, at the limit. Lvt 2.5/0.35 closes in 15 cycles with a droop of 0.070 LSB (0.081 in ten seeds) and a ratio margin of 0.0094. Lvt 2/0.35 with bridges of 1/0.35 closes in 13 cycles with the same droop, but it needs ten more devices across the xC of every link, lowers the ratio margin to 0.0085, leaves `rep` to be sized apart, and puts release charge on `top` that `rep` does not copy. The seven cycles that the bridges save are 35 ns a reset, about 1 us over the some 30 resets of a `calib` transient.

## Changes the choice needs

- `netlist/cxc_link.spice`: `xm1 node rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35` in place of w=1 l=0.15.
- `netlist/cxc_ladder.spice`: `xm10` (`top`) and `xm11` (`rep`) the same, w=2 l=0.35.
- The layouts of `cxc_link` and `cxc_ladder` draw the same device (not changed here).
- `design/device.sp`: the device line to w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58, and `make device`, which gives tt 1.2618, ss 1.4057 and ff 1.1241 fF (run 5); `make ratio` then shows an ff maximum of 1.898868.
- The `reset` and `calib` benches hold rst high for 22 cycles and clock the comparator in cycles 21 and 22.

## Not covered

The residue is read before rst falls, so the release pedestal and the comparator's kickback are not in these figures. The plates are driven by sources through 1 kOhm, not by the switches. The device areas are those of one finger; the extracted areas of the new layout, or a two-finger device with a shared drain on the node, change the drain capacitance and the junction part of the leakage. The crossings ff 125 C at 1.62 V and the passive cross corners were not run, and the mismatch rows rest on ten seeds each.

## Rail case of the study

The study's rail case closed in 22 cycles because it never put n0 to n9 on the rails. In the study deck of runs 1 to 5, the switch that forces node n_k connects it to a net f_k, while the driver's rail sources drive the nets fn0 to fn9. The nets f0 to f9 reach nothing else, so only `top` and `rep`, whose nets ftop and frep match, were forced. The link nodes started each rail case from the previous reset, near `vcm`, with a share of the step of `top`. At the start of the alternating case with `top` at vss, n9 was at 0.37 V and n0 at 0.80 V (run 7). The four rail cases were thus two, `top` at vss or at vdd, and the slowest node was n9, next to `top`. Commit a9e1343 connects the switches to fn0 to fn9, and `tests/reset_study.test` checks that every force switch of the deck reaches the rail source of its node.

Each run below starts every node from alternating rails except where noted, and the table gives the cycles of 5 ns after which a node stays within 0.1 LSB of `vcm` at ss, -40 C. For runs 6 and 7 it is the worst of the four rail cases.

| set-up | n0 | n1 | n2 | n3 | n4 | n5 | n6 | n7 | n8 | n9 | `top` | `rep` | `t` |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| study deck of runs 1 to 5, only `top` and `rep` forced (run 7) | 1 | 1 | 2 | 4 | 6 | 7 | 10 | 14 | 21 | 22 | 20 | 13 | - |
| study deck, every node forced (run 6) | 49 | 54 | 57 | 59 | 60 | 61 | 61 | 61 | 61 | 60 | 56 | 13 | - |
| `reset` bench, both polarities (run 8) | 49 | 54 | 57 | 60 | 61 | 61 | 61 | 61 | 61 | 60 | 57 | 28 | 42 |

Run 7 gives the record's figures on the present ladder and the headers of `make headers`: 19 cycles for the calibration, 20 for the rails at `top` and 22 on every node, against 19, 20 and 22 in run 1. The retune of the ladder and the corner headers therefore do not explain the difference. With the switches connected (run 6), the alternating cases need 61 cycles at ss, -40 C, and from vss or vdd alone every node closes within 15. The bench (run 8) then agrees with run 6 within one cycle on every node of the ladder and on `top`, at ss, -40 C and at ss, 125 C. The study's other departures from the bench are its plates on sources through 1 kOhm, all plates low rather than b10 low and the rest high, no trim node, `rb` tied to `vss`, no comparator and its LSB of 5.41 mV against the bench's 5.01 mV. Together they move no node of the ladder by more than one cycle. Only `rep` differs by more, 28 cycles in the bench against 13. In the bench it also carries the trim node, which starts from a rail and reaches `rep` through one unit.

At 22 cycles and ss, -40 C, run 6 leaves n9 at 125 LSB and `top` at 25 LSB. The bench with its window shortened to 110 ns gives a residue of 134 LSB (run 10). At ss, 125 C the rails need 37 cycles in run 6 and 186 ns on n6 in run 8. At 80 cycles run 6 leaves at most 6.1e-4 LSB (n6 at ss, -40 C), and the bench gives 6.2e-4 LSB (run 9). The calibration transitions of run 6 close at `top` in 19 cycles, as in run 1.

The window of 80 cycles therefore rests on the rail case, with 19 cycles of margin over the 61 that the slowest node needs at ss, -40 C. The findings and the choice above compare candidates by a rail case that forced only `top` and `rep`. Only the chosen device was run again with every node forced.

## Calibration droop

A calibration decision is the majority of K = 9 strobes, so each state of a measurement lasts K times as long as in a conversion (DR20). Phases d and e of the `reset` bench hold the two lowest-node states of the calibration for K x 55 ns (495 ns), which is the 55 ns window of `droop_lsb` stretched exactly K times. Ten decisions of K strobes of 5 ns would give 450 ns, and the longer window is kept so that the two rows differ by K alone. K is the bench's parameter `strobes`. Each state follows its own 80-cycle reset, and the bench prints the larger change of `top` of the two as `droop_calib_lsb`, together with each state's figure and its lowest node.

| phase | state | lowest node |
|---|---|---|
| d | measurement of b10 upwards: b10 high, b9 to b7 kept low, b6 low on trial, b5 to b0 high (the state of `droop_lsb`) | n7 |
| e | measurement of b4 upwards: b4 high, b3 to b1 kept low, b0 low on trial, b10 to b5 low | n1 |

The decisions of phase e are those of an ideal comparator (`successive` in `design/reset_study.tcl`) on the weights of runs 12 and 13. At both ss and ff, 125 C, w1 + w2 + w3 lies below w4, so b3, b2 and b1 are kept, and b0 is dropped, and n1 is lowest in the b0 trial, when all four lower plates are low. At ss the margin that keeps b1 is only 0.025 w0 (0.26 w0 at ff), so a real decision can drop b1. The held state is then still the lowest that n1 reaches in this measurement.

The two states run in a third transient after the two runs of the rail polarities, so the figures of phases a to c are unchanged. Its time step is limited to 1 ns instead of 0.1 ns, because the holds are slow ramps. At ss, 125 C this moves the b10 figure from 0.1188 LSB (0.1 ns) to 0.1183 LSB. The deck ran in 39 s at ss, 125 C before, against a budget of 10 s, and the third run adds about 8 s (run 17 alone), so run 14 took 44 s.

### Results

| run | command | time |
|---|---|---|
| 12 | `signoff sim signoff/cxdac.toml weights --corner ss --at temp=125 --samples 0` | 18 s |
| 13 | the same with `--corner ff` | 19 s |
| 14 | `signoff sim signoff/cxdac.toml reset --corner ss --at temp=125 --samples 0` | 44 s |
| 15 | the same with `--corner ff` | 38 s |
| 16 | `signoff sim signoff/cxdac.toml reset --samples 0` (tt, ss 125 C, ff -40 C, with the default jobs) | 56 s |
| 17 | the run deck of run 14 or 15 with the two rail runs removed, the LSB of that run set, and every node read against `vcm` at the end of the fourth and fifth reset, with `ngspice -b` | 8 s each |
| 18 | `signoff sim signoff/cxdac.toml reset --corner ff --at temp=125 --at rst_low=-0.3 --samples 0 -j 1` | 47 s |

Droop of `top` over 495 ns in LSB, and the lowest node of each state in V. A figure past the 0.1 LSB limit is marked (fails).

| corner | b10 up (d) | lowest, d | b4 up (e) | lowest, e | `droop_calib_lsb` | run |
|---|---|---|---|---|---|---|
| ss, 125 C | 0.118 (fails) | n7, -0.143 | 0.0057 | n1, -0.262 | 0.118 (fails) | 14, 16 |
| ff, 125 C | 0.371 (fails) | n7, -0.144 | 0.0226 | n1, -0.284 | 0.371 (fails) | 15 |
| tt, 27 C | 0.0206 | n7, -0.146 | 0.0091 | n1, -0.277 | 0.0206 | 16 |
| ff, -40 C | 0.0058 | n7, -0.143 | 0.0098 | n1, -0.287 | 0.0098 | 16 |

The n7 state decides at every hot corner. Its figure is somewhat less than K times `droop_lsb`, which would give 0.124 LSB at ss and 0.418 LSB at ff, 125 C. Charge lost at n1 reaches `top` through nine links, so the b4 state stays near 0.01 LSB although n1 is 0.12 to 0.14 V lower than n7. At 27 C and below both states are within the limit, The 0.01 LSB of the b4 state there is not leakage, since it is as large at ff, -40 C as at tt, and its cause was not looked into.

### Trials

The node voltages of a state depend only on the plate changes since the reset, because the nodes float between the reset and the state. Every order of the up measurement that reaches the same decisions therefore gives the same nodes, and no order keeps them above `vss`. The up direction subtracts the lower bits from w_i, so its lower plates must fall from a reset with them high. Three trials that leave the layout and the cell netlists unchanged were run instead (run 17, and run 18 for the last). The bench parameters `lift` and `rst_low` apply them from the fourth reset on, so phases a to c and their figures are unchanged.

| trial | lowest node, ss 125 C / ff 125 C | `droop_calib_lsb`, ss 125 C / ff 125 C | residue at the end of the calibration resets | result |
|---|---|---|---|---|
| none (design) | n1, -0.262 / -0.284 V | 0.119 / 0.371 (fails) | 1.8e-4 LSB | fails |
| `lift=0.3`: reset level `vcm` + 0.3 V | n1, +0.043 / +0.014 V | 0.029 / 0.061 | 10.4 LSB at ss, 125 C (fails) | every node above `vss`, but the reset does not close |
| `lift=0.15`: reset level `vcm` + 0.15 V | n1, -0.112 / -0.137 V (n7 +0.008 V) | 0.028 / 0.053 | 0.013 LSB at ss, 125 C, 3.0 LSB at ss, -40 C (fails) | the reset does not close at ss, -40 C |
| `rst_low=-0.3`: `rst` at -0.3 V while the nodes float | n1, -0.263 / -0.289 V | 0.022 / 0.047 (0.049 in run 18) | unchanged | meets the row, with a negative `rst` level |

A higher reset level keeps every node above `vss` from a lift of about 0.3 V, but the lvt reset device then passes `vcm` too slowly at 1.62 V, and the 80-cycle window no longer closes (DR15). The lift of 0.15 V that lifts n7 alone meets the droop row at both hot corners and fails the residue at ss, -40 C. With a higher level, the b4 state rises from 0.006 to 0.03 LSB at ss and from 0.023 to 0.05 LSB at ff, in line with more reverse bias on the drain junctions. A low level of -0.3 V on `rst` holds the charge of the nodes below `vss` and leaves the reset window unchanged, so it meets both rows at ss and ff, 125 C (0.022 and 0.049 LSB). It needs an `rst` driver with a supply 0.3 V below `vss`, which the design does not have. None of the three is adopted.

The remaining cures of DR20 change the cells, which these trials leave alone: a reset device that holds the node below `vss` and still closes DR15, or a calibration that keeps every floating node above `vss` by other means.

### Not covered

Only the two states above were held for K conversions. Other states of the up measurements, such as b9 with b8 to b6 kept low and b5 on trial, were not measured. The calibration resets of the trials were read at the end of the window, before `rst` falls. The trials ran at ss and ff, 125 C, and `lift=0.15` also at ss, -40 C. Mismatch was not run.
