# iwacx

iwacx is a library of SKY130 layout primitives, drawn in Magic Tcl, and an
8-bit C-xC capacitive DAC tiled from them for charge-redistribution SAR
converters. The DAC is calibrated by Bit Weight Estimation. Its switch
drivers, a StrongARM comparator, the estimation engine in Tcl and a 16 by 12
weight ROM complete the block, and every part is designed at transistor level
and checked after extraction.

The DAC block `cxdac` is built: the capacitor ladder, a bottom-plate switch
and driver per bit, the offset trim on the replica node and the guard rings,
with its LEF view. The StrongARM comparator `strongarm` is built on its
common-centroid input pair `diff_pair`. The calibration bench `calib` and
the estimation engine `calib/bwe.tcl` are built, and each `calib` run ends
in the behavioural loop of `model/cxc_sar.va`. The weight ROM `rom16x12`
is built from its array, decoder, address latches, clock buffer and column
cells, with its contents, read bench and fault. Every row, cell, bench and fault still missing is listed in
`signoff/pending`, which CI prints.

## Requirements

The flow needs Magic 8.3, ngspice, OpenVAF, Tcl 8.6 with tcllib, Python 3 with numpy,
GNU make, patch, the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`) and
`signoff`, the project's sign-off command. `signoff` is required. Its last
line is the verdict, and only a last line `SIGNOFF PASS` means signed off. A
last line `SIGNOFF OPEN` means that every failing item is a row of
`signoff/pending`.

## Use

On a fresh machine, two commands build and test the project:

| command | does |
| --- | --- |
| `make` | draws every cell to `build/gds`, writes the LEF view of `cxdac` to `build/lef`, extracts `cxc_ladder` and writes its per-link parasitics to `build/ratio/parasitic.txt`, compiles `model/cxc_sar.va` with OpenVAF to `build/model/cxc_sar.osdi`, and writes the datasheet `doc/datasheet.md` with `doc/datasheet.tcl` from the port tables below, the netlists, the corners of the limits files and the committed results in `doc/results` |
| `make test` | runs the tests and nine comparisons on the extracted cells: `weights_agree` (bench against the hand calculation of `design/ratio.tcl`), `numpy_weights` (bench against the numpy solve of `xcheck/weights.py`, with the comparator's load on `top` from `design/load.txt`), `settle_estimate` (settling against R_on times the MSB load), `cmp_pelgrom`, `cmp_regeneration` and `cmp_noise` (the comparator's offset sigma, decision time and noise against Pelgrom's law, C/gm times ln of the gain, and 4 k T gamma / (gm t_int)), `calib_noise` (the reset devices' share of `.noise` at `top` against kT/C with C = C10 / w10) `calib_loop_numpy` (the loop's INL, missing codes and ENOB recomputed by `xcheck/metrics.py`) and `rom_access` (the `read` bench at ss against the stage sum of the access path); it ends in a line `N passed, N failed` |

Other targets:

| command | does |
| --- | --- |
| `make ratio` | prints the link-ratio window of the thesis and the ten link ratios of the drawn ladder at tt, ss and ff |
| `make weights` | runs the `weights` bench at the three corners without mismatch |
| `make signoff` | runs `signoff run` on `signoff/cxdac.toml` and `signoff/rom.toml` |
| `make device` | reruns `design/device.sp` and rewrites `design/device.txt` |
| `make load` | reruns `design/load.sp` on the extracted `strongarm` and rewrites `design/load.txt`, the comparator's load on `top` against the step of `top` |
| `make lef` | copies the built LEF view to the committed `lef/cxdac.lef`, which the `rebuilt` check of sign-off compares with `build/lef/cxdac.lef` |
| `make trim` | runs `design/trim_sizing.sp`: the trim step and the range of the six lower bits in units of w0 at tt, ss and ff, on the schematic and the extracted `trim_bank` |
| `make headers` | writes the corner headers that `design/reset_study.tcl` reads |
| `make check-layout` | runs the layout check `check/layout.py` on the built `cxc_ladder` and `cxdac` |
| `make rom-contents` | rewrites the committed `rom/contents.hex` and `bench/read_expected.sp` from `rom/weights_tt.txt` |
| `make results` | copies the results tables of the last full `signoff run` of both configurations from `build/signoff` to the committed `doc/results`, each under a line with the command and commit, and fails if a table is missing or the run was partial; `RESULTS_FROM` names another folder and `RUN` describes the run |

Design sweeps run through `design/sweep.tcl`, which puts a corner's models in
front of a deck (`tclsh design/sweep.tcl design/settle_sweep.sp ss`), and
`design/crossings.tcl` runs a bench once at each crossing of the supply,
temperature and passive ranges on the cells of its last `signoff sim`.

`.ci/run` is what CI runs on a fresh clone. It installs missing packages,
then runs `make`, `make check-layout`, `make test` and both sign-off
configurations, prints `signoff/pending` and the wall time of each stage.

## Layout check

Sign-off does not judge the layout rules of the specification, so
`check/layout.py` does. It is KLayout Python, run by `$PYTHON_EXE` (default
`python3`), and reads a GDS flat, extracts its connectivity with
`LayoutToNetlist` and names nets by the port labels of the top cell. A
floating net is a net that holds a MIM plate, carries no port label other than
`top` and `rep`, and reaches no pfet and no always-on transistor tied to a
supply (an nfet with its gate on `vdd` and its other diffusion on `vss`, or a
pfet with its gate on `vss` and its other diffusion on `vdd`; one whose other
diffusion is on no supply drives nothing). On `cxdac` these are the ten link
nodes, `top`, `rep` and the trim node `t`, and the replica load holds `rb` at
`vss`. The check prints one line with cell, layer and coordinates in um for
each of these violations:

| rule | violation |
| --- | --- |
| shield | a li1, met1, met2, met3 or met4 shape of a floating net with no `vss` metal on a lower level under it |
| dummies | a grid position on an edge row or column of a MIM array without a unit whose two plates are on `vss` |
| guard rings | a transistor outside the opening of a closed P+ tap ring on `vss`, or a pfet outside a closed N+ tap ring on `vdd` |

The li1 and met1 of a floating net inside the ring of its own reset device are
that device's terminal and need no shield. Everything outside the ring, the
drain route, its via stack and the band's drop, lies over a li1 patch on the
ring. The check exits with 1 on a violation or on a count of floating nets
other than the one `make check-layout` passes (12 on `cxc_ladder`, 13 on
`cxdac`), and with 2 when it can't run: a missing or unreadable GDS, an
unknown layer, a missing `vss`, `top`, `rep` or (with a pfet, or an nfet on
`vss` whose gate carries no label) `vdd` label, or a label on no metal. The
fault `shield_gone` draws link 5 without its shield, and sign-off requires
`make check-layout` to fail on it.

## Cells

| cell | contents |
| --- | --- |
| `cap_unit` | one 4 um by 4 um `sky130_fd_pr__cap_mim_m3_1`, plates strapped to the cell edges; a fine unit is a smaller MIM (2 to 4 um a side) centred in the same slot |
| `cap_xunit` | a row of three units in parallel |
| `cxc_link` | one link: a shunt C of 5 units, a series xC of 14 units, the `nfet_01v8_lvt` reset device of 2/0.35 um from the node to `vcm`, and a met1 shield on `vss` under every floating plate and route |
| `dummy_ring` | 66 dummy units around the array, both plates on `vss` |
| `cxc_ladder` | the termination of 3 units, eleven links, the replica `rep` of 11 units (8 of them with their bottom plates on `rb`), the dummy ring and the shield; rows 0 to 2 carry retuned series capacitors of whole and fine units |
| `bp_switch` | bottom-plate switch: two pfet fingers from `vref` to `p` and one nfet finger from `p` to `vss`, 0.84/0.15 um each, gate `in` |
| `drv_inv` | driver inverter, pfet 0.84/0.15 um, nfet 0.42/0.15 um |
| `drv_nand2` | 2-input NAND, pfets 0.84/0.15 um in parallel, nfets 0.84/0.15 um in series |
| `drv_nor2` | 2-input NOR, pfets 1.68/0.15 um in series, nfets 0.42/0.15 um in parallel |
| `guard_p` | P+ substrate ring on `vss` under a met1 ring |
| `guard_n` | N-well ring with an N+ tap on `vdd` under a met1 ring |
| `cap_small` | one 2 um by 2 um `sky130_fd_pr__cap_mim_m3_1` on a 5.0 um by 3.54 um pitch |
| `trim_bank` | the offset trim of `rep`: seven binary groups of 1 to 64 small units and five ground units on the floating node `t`, one unit from `rep` to `t` (`c_s`), three units from `rep` to `vss`, the reset device of `t`, a dummy ring and a met1 shield |
| `diff_pair` | the comparator's input pair: eight fingers a side of nfet 4/0.5 um in the row dummy, 4 `inp`, 8 `inn`, 4 `inp`, dummy, in islands of two fingers around a shared drain, with a P tap at each end |
| `strongarm` | the comparator below |
| `cxdac` | the DAC block below |
| `rom_array` | the 8-row by 24-bitline NOR array, one nfet 0.84/0.15 um per bit with a via1 from its drain strap to the bitline for a stored 0, and a precharge pfet 0.84/0.15 um per bitline on `clk` |
| `rom_decoder` | eight 4 um rows of a NAND4 of `clk` and three address lines and a wordline inverter (nfet 2.4 um, pfet 4.0 um) |
| `rom_alatch` | address latch, transparent while `clk` is low, with `q` and `qb` |
| `rom_clkbuf` | `clkb` in one stage and the buffered `clkp` in two |
| `rom_column` | one output bit: a 2:1 nfet mux of two bitlines, a precharged sense node, a skewed inverter with a 0.42/1.0 um keeper, and an output latch transparent while `clk` is high |
| `rom16x12` | the weight ROM below |

Each cell has a Magic script in `layout/` and a netlist of the same name in
`netlist/`, hand-written except `rom_array` and `rom16x12`, which
`rom/schematic.tcl` writes from the contents. The unit counts of the ladder are set once in
`design/ladder.tcl`. The switch and driver cells are slices one ladder row
(6.0 um) tall with their nfets over a P tap and their pfets in an N-well
strip that runs through the slice, so that stacked slices share the well and
both rails.

## DAC block

| port | direction | function |
| --- | --- | --- |
| `b[10:0]` | in | bit controls; high puts the bottom plate on `vref` |
| `rst` | in | high resets every floating node, `top`, `rep` and `t` to `vcm` |
| `trim[6:0]` | in | offset trim code on `rep`; the flip of the comparator lies near codes 51 to 62 with the comparator clocked in every reset cycle, the timing at which `trim_centre` is measured, and near codes 12 to 23 with the calibration's timing (clocked in the last two cycles of a window, released at the last clock fall) |
| `top` | out | comparator node |
| `rep` | out | replica node for the comparator's other input |
| `vcm` | in | reset level, vdd/2 |
| `vref` | in | positive reference of the switches |
| `vdd`, `vss` | supply | drivers and guard rings; `vss` is also the shield |

The ladder sits at the origin. To its right, the switch of bit k sits in
ladder row k + 2, so that its `p` meets the ladder's `p[k]`, with its
inverter mirrored against it. The trim column beside it holds the `rstb`
inverter, four NORs of `trim[3:0]` and `rst` and three NANDs of `trim[6:4]`
and `rstb`, each driving a switch whose plate runs to `trim_bank`, in the
order of the bank's lanes from the bottom. While `rst` is high the trim
plates sit at the held code 15, and they move to `trim[6:0]` once the reset
devices have opened, so a held code acts again after every reset. The rise
from 15 to the code is a fixed charge on `rep` at every release. It centres
the systematic offset: after a reset with the bits low `top` sits about
11 mV above `rep`, and with the comparator's threshold on the DAC `rep` must
rise about 40 to 47 trim steps, so the comparator, clocked in every reset
cycle, flips near code 51 to 62 instead of 102 to 111 with the plates held
at 64 (`signoff sim` of `dac_offset` on the seven-bit bank before the held
code was set, and the results below).
`guard_n` encloses both columns and `guard_p` encloses `guard_n`. `rep` runs
from the ladder's band to the trim bank on met4 over `vss` metal. The ports
`b`, `trim` and `vss` are on the bottom edge, `vcm`, `rst`, `vref` and `vdd`
on the top edge, and `top` and `rep` on the left edge. `lef/cxdac.lef` is
written by `make lef` from the built GDS.

Every floating node is reset by one `nfet_01v8_lvt` of 2/0.35 um in a window
of 80 cycles of 5 ns (400 ns), with the comparator clocked in the last two.
`doc/reset_study.md` compares the candidates. Each bit switch has two pfet
fingers and one nfet finger, from the sweep of `doc/switch_sizing.md`. Each
trim switch has six pfet fingers and two nfet fingers, because `q[6]`
carries 64 small units (about 0.6 pF, three times the MSB plate) and the
trim plates move at every release. With the bit switch's size, `rep` was
still about 1 LSB from its final level at the first clock edge after the
release, and `kickback` read 0.49 to 0.54 LSB. The
trim step of at most w0/4 is far under the smallest MIM on `rep`, so the
seven trim bits drive the divider node `t` of `trim_bank`, which reaches
`rep` through one small unit (`c_s`), and the capacitance of `t` sets the
step. The groups fill the bank from `q[0]` at the bottom to `q[6]`, at most
two a row, so that each meets its switch row or jogs down to it. `c_s` has
its top plate on `rep` and its bottom plate on `t`, because with the plates
the other way the `q[6]` units below it coupled 0.19 fF to `rep` and made
bit 6 0.74 w0 too heavy. Five ground units on `t` hold the step below
0.25 w0 at the carry into bit 6.

`rep` must follow `top` both in capacitance and in speed, because the
comparator kicks both nodes by about 16 LSB of common mode at every
decision. Statically, 11 units of the ladder and three small units of the
trim bank follow `top` in capacitance. Dynamically, `top`
reaches most of its capacitance through bottom plates that the bit switches
hold, so a fast kick moved `top` up to 30 mV more than `rep` and the
comparator on the DAC needed `top` 15 to 27 mV above `rep` to decide high.
Eight of the replica's units therefore sit on `rb`, which an always-on nfet
of three 0.42/0.15 um fingers (gate on `vdd`) holds at `vss`, like a bit
switch holds its plate. With the bits low, the threshold on the DAC then
moved to within about 2 mV (rows `offset_on_dac` and `kickback` below, both
measured with the bits low). The threshold rises when b9 or b10 is high.

The third small unit on `rep` came with the centred trim. Once the trim
centred the offset, the balanced edges of `kickback` decided low, where
they had decided high, and the kick of a low decision read 0.31 to 0.47 LSB
at ss and ff with two small units. An added capacitance on `rep` in a
diagnostic copy of the bench moved the worst kick at tt, ss and ff from
0.23, 0.45 and 0.47 LSB (none) to 0.14, 0.38 and 0.33 LSB (3 fF), 0.16,
0.23 and 0.05 LSB (9 fF) and 0.25, 0.15 and 0.17 LSB (12 fF), so one more
2 um unit (about 9 fF) was drawn.

## Comparator

| port | direction | function |
| --- | --- | --- |
| `inp`, `inn` | in | inputs, `top` and `rep` in the converter |
| `clk` | in | high evaluates, low resets |
| `outp` | out | high when `inp` was above `inn` at the last rising edge of `clk` |
| `outn` | out | complement of `outp` |
| `vdd`, `vss` | supply | |

`strongarm` has a clocked tail of two 2/0.15 um fingers, the input pair
`diff_pair` (32/0.5 um a side), latch nfets of two 2/0.3 um fingers and
latch pfets of 1/0.15 um, reset pfets of 1/0.15 um on `xp`, `xn`, `lp` and
`ln`, two buffer inverters a side and an SR latch of NAND gates. The
buffers keep the SR latch's state off `lp` and `ln`, whose load would
otherwise change with the last decision. The pair's area sets the offset:
Pelgrom's law with the kit's coefficients gives 1.40 mV of sigma for the
pair, and with latch nfets of 1/0.15 um the 30-sample sigma on the
schematic was 2.05 mV, against 1.61 mV at 2/0.3 um. The core is mirror
symmetric about the pair's axis, and its two sides agree within 0.03 % in
wiring capacitance on `lp`/`ln` and `xp`/`xn`. The block is 13.8 by
42.39 um.

The `cmp` bench finds the offset by bisection of the input at the strobes of
one transient (`stop when`, `alter`, `delete all`, `resume`) to 0.04 mV,
times the decision at 0.25 LSB on each side of the offset, and estimates
the input noise from `.noise` on the pair at the operating point of the
integration phase, integrated up to 1/(2 t_int). `kickback` runs the
comparator on the extracted `cxdac` and reports the change of `top` minus
`rep` from the clock edge to 1 ns after each decision, and `dac_offset`
bisects a source in series with `inp` to find the threshold on the DAC.
`tests/bench.test` runs both benches on planted offsets, a slower output,
unequal nodes and a latch that never resolves. `check/cmp.tcl` compares the
bench with three hand values in `make test` (`cmp_pelgrom`,
`cmp_regeneration`, `cmp_noise`).

## Calibration

The `calib` bench (`bench/calib.sp`) runs on the extracted `cxdac` and
`strongarm` and holds one mismatch draw through four analyses.

1. A transient clocks the comparator on the DAC and bisects a source in
   series with `inp` for its threshold, as `dac_offset` does.
2. `.noise` on `diff_pair`, held at the operating point of the last strobe,
   gives the strobe noise by the method of the `cmp` bench, and `.noise` on
   the DAC in reset gives the frozen noise of `top` minus `rep`.
3. The calibration transient runs the offset trim search, a count at three
   codes around the flip, a fresh reset with the code held for
   `trim_residue_mv`, and Bit Weight Estimation of b4 to b10 in both
   directions, each decision the majority of K = 9 strobes. Each reset
   window is 80 cycles of 5 ns, and the comparator is clocked in its last
   two with the release during the last clock fall.
4. After short resets, the mean of a rising and a falling settled step of
   each bit at `top` gives the analog weights (see the behavioural loop).

The decisions of the calibration transient are taken by the control script
from `v(inp) - v(rep)` plus a `trrandom` strobe noise source, one value a
strobe, against the threshold of the first transient, which has the bits
low. A second `trrandom` source gives one frozen value a reset, applied in
series with `inp`. A
StrongARM clocked at every strobe costs about 0.4 s a strobe, and the run
holds over a thousand strobes, so the StrongARM decides only in the first
transient and is clocked only in the reset windows of the calibration.

The bench writes `decisions.txt`, `analog.txt` and `calib.txt` in its run
folder. `calib/post.tcl` then prints the budget, runs the engine and the
cross-checks, and writes `weights.txt`.

| figure | meaning |
| --- | --- |
| `b4_headroom_w0` | b4 range of the run's analog weights less the trim residue, the differential reset residue at release and the three-sigma noise input of a K-strobe majority with the frozen noise, in the run's w0 |
| `r`, `digital_wN_lsb` | the engine's ratio and weights, scaled by equation 5.29 |
| `analog_wN_lsb` | the analog weights, scaled the same way |
| `ratio_error_pct` | r against the mean of the analog ratios w1/w0 to w4/w3 |
| `weight_error_lsb` | largest difference between the two weight sets |

The engine (`calib/bwe.tcl`) reads the decision file, one line per
measured bit and direction, and stops with the line and bit named on a
missing, short or garbled file, a value outside [0, 1], a saturated
direction, two directions more than 2 w0 apart, or no root of r in
(1.5, 2]. `calib/majority.tcl` gives the three-sigma input of a K-strobe
majority from the binomial sum, and `calib/xcheck.tcl` the two
cross-checks.

`signoff sim signoff/cxdac.toml calib --samples 0` and `--corner tt
--samples 30` on the content of commit 3cb5630 gave these figures.

| figure | tt | ss | ff | over 30 samples (tt) |
| --- | --- | --- | --- | --- |
| threshold on the DAC (mV) | -1.121 | -0.744 | -2.490 | -3.543 to 1.894 |
| strobe noise (uV rms) | 248.9 | 286.8 | 289.2 | 238.3 to 260.6 |
| frozen noise (uV rms) | 159.8 | 179.5 | 141.8 | 159.6 to 160.0 |
| trim code | 21 | 23 | 12 | 6 to 33 |
| b4 range (w0) | 0.876 | 0.979 | 0.749 | 0.865 to 0.887 |
| trim residue (w0) | 0.526 | 0.019 | 0.083 | -0.708 to 0.576 |
| reset residue (w0) | 0.939 | 1.274 | 0.496 | 0.500 to 1.039 |
| noise term (w0) | 0.455 | 0.530 | 0.442 | 0.450 to 0.460 |
| `b4_headroom_w0` | -1.044 | -0.844 | -0.272 | -1.097 to -0.092 |
| r | 1.84682 | 1.88594 | 1.88594 | 1.80736 to 1.88594 |
| `ratio_error_pct` | -0.258 | +2.398 | +1.214 | -2.384 to +1.872 |
| `weight_error_lsb` | 0.091 | 0.350 | 0.138 | 0.112 to 0.258 |

The headroom fails at every corner. Its largest term is the difference of
`top` minus `rep` at a release from that at the release before the trim
search. The comparator decides in the last window cycle, and its decision
sets the kick that the release traps. With the release 2.5 ns after that
clock fall, the trim code reached 0 at tt and ss, because the centring of
the trim relies on the charge that the fall leaves. r takes only three
values, because one majority decision per direction fixes
r^4 - r^3 - r^2 - r only to about 0.5 w0. These rows stand in
`signoff/pending` with their figures.

The strobe noise of the bench agrees with the `cmp` bench at tt (248.9
against 248.4 uV) and ss (286.8 against 294 uV), and is 27 % higher at ff
(289.2 against 227 uV), where the pair's operating point on the DAC differs
from the stiff inputs of `cmp`. On one core the tt run of commit 3cb5630
took 55.4 s of ngspice and 3.7 s of post script with the loop, 59.1 s
against the 60 s budget of a run. A run at ff, 125 C (`--corner ff --at
temp=125`) on commit 659d143 gave r = 1.88594, a headroom of -0.543 w0 with
436 uV of strobe noise, and a weight error of 0.332 LSB.

## Behavioural loop

Each `calib` run ends in a behavioural loop of the whole converter. The
model `model/cxc_sar.va`, compiled by OpenVAF, is a static function of its
input with no events. It runs the redundant search over all eleven bits on
the run's analog weights, and its output is the sum of the set bits' digital
weights from the engine, rounded and clipped to 0 to 255. Both weight sets
are scaled by equation 5.29, so that b2 to b10 give 255 LSB.

`calib/post.tcl` writes `loop_params.sp` in the run folder and runs
`bench/loop.sp` after the engine, then `calib/metrics.tcl` reads the two
files that the deck writes.

| run | input | figures |
| --- | --- | --- |
| static | a DC sweep of 65536 points from 0 to 255 LSB (`ramp.txt`) | `inl_max_lsb` and `inl_min_lsb` against the least-squares line through every point (section 6.3.2 of the thesis), `missing_codes` over 0 to 255 |
| dynamic | a sine of 401 cycles in 4096 samples at -0.5 dBFS (full scale 128 LSB), plus one Gaussian value per sample from `trrandom` type 2 on the run's seed (`sine.txt`) | `enob_bits` from the FFT of `math::fourier`, (SINAD - 1.76) / 6.02 with every bin but DC and the signal counted as noise |

The loop's noise is `noise_uv`, the `.noise` of `top` minus `rep` in the
reset state added in power to the strobe noise of the comparator. `top` and
`rep` are both sampled at every release, so their difference is taken
rather than `top` alone. The `.noise` of `top` in the same state also holds
the wideband noise of the plate switches (75 uV at tt), which is not frozen
at a release, so the figure errs high.

The analog weights are the mean of a rising and a falling settled step of
each bit after a short reset. The capacitance at `top` falls as `top` rises,
and at ss, 125 C the rising step of b10 was 3.1 w0 larger than the falling
one in a run with 300 ns resets. The mean cancels the first-order part, as
the conversion decides with `top` near `vcm`. With the rising step alone the
loop gave an INL of -1.048 LSB at ss, and with the mean -0.915 LSB (runs
below).

The thesis does not say how its code is formed. With perfect weights at
r_nom and b2 to b10 only, a truncated sum gives -0.949 and +0.908 LSB
against the thesis's calibrated -0.99 and +0.93 LSB, and a rounded sum
gives -0.921 and +0.874 LSB, the floor of the first review. The eleven-bit
conversion with perfect weights stays within 0.65 LSB at r_min, r_nom and
r_max (`tests/metrics.test`).

`make test` recomputes the figures of the tt run with `xcheck/metrics.py`
(numpy) and compares them within 0.01 LSB and 0.01 bit, and compares the
reset devices' share of the `.noise` of `top` with kT/C, where C is the
drawn b10 capacitor over the run's w10.

`signoff sim signoff/cxdac.toml calib --samples 0` and `--corner tt
--samples 30` on the content of commit 3cb5630 gave these loop figures. They
come from the decisions of the control script. With the strongarm deciding
every strobe, in runs outside the project's benches, the calibration fails
at tt, ss and ff, at ff 125 C 1.98 V, at ff with high passives and on
mismatch samples, because the engine stops on its direction check at b8 to
b10. Bit i is low during its down measurement and high during its up
measurement, and the threshold on the DAC rises when b9 or b10 is high (DAC
block), so the two directions are decided against different thresholds. The
rows of INL, missing codes and ENOB therefore stand open in
`signoff/pending`.

| figure | limit | tt | ss | ff | over 30 samples (tt) |
| --- | --- | --- | --- | --- | --- |
| `inl_max_lsb` | at most 1.0 | 0.761 | 0.869 | 0.724 | 0.741 to 0.868 |
| `inl_min_lsb` | at least -1.0 | -0.769 | -0.915 | -0.720 | -0.873 to -0.755 |
| `missing_codes` | 0 | 0 | 0 | 0 | 0 |
| `enob_bits` | at least 7.3 | 7.829 | 7.747 | 7.826 | 7.743 to 7.838 |
| `noise_uv` | | 295.8 | 338.4 | 322.1 | 287.0 to 305.6 |
| `noise_lsb` | | 0.055 | 0.068 | 0.057 | 0.053 to 0.057 |
| `.noise` of `top` (uV) | | 119.6 | 135.8 | 104.3 | 119.4 to 119.9 |
| reset devices' share, kT/C by hand (uV) | | 92.1, 92.4 | 99.9, 99.8 | 85.9, 86.9 | |

The worst samples are 27 for `inl_min_lsb` (-0.873 LSB), 16 for
`inl_max_lsb` (0.868 LSB) and 5 for `enob_bits` (7.743 bit). The hand
values take C10 as five units of the kit's MIM model at the corner over the
run's w10 (485.8, 551.8 and 426.0 fF at `top`); `check/noise.tcl` gave them
for the three corner runs above.

With the rising step alone as the analog weight (the content of commit
a6cc822), the same runs gave -1.048 LSB at ss and a weight error of 0.487
LSB there. Of the 30 samples only the first 7 ran before that run was
stopped for the change, and 3 of them passed -1.0 or +1.0 LSB (sample 5 at
-1.053 LSB).

## Weight ROM

| port | direction | function |
| --- | --- | --- |
| `a[3:0]` | in | word address, taken at the rising edge of `clk`; it must be held 0.2 ns after that edge, as in the `read` bench |
| `clk` | in | high reads the addressed word, low precharges the bitlines |
| `q[11:0]` | out | the word, valid within the access time after the rising edge of `clk` and held while `clk` is low |
| `vdd`, `vss` | supply | |

The ROM holds sixteen words of twelve bits. `rom/contents.tcl` writes them
to `rom/contents.hex` from the tt weights of the `weights` bench, which are
kept in `rom/weights_tt.txt` with the command and commit of their run. The
eleven weights are scaled by equation 5.29 of the thesis, so that w2 to w10
sum to 255, and stored in unsigned Q8.4. The ratio r is the mean of the link
ratios w1/w0 to w4/w3, as in the calibration cross-check, stored in Q1.11.
Values are rounded to the nearest step, and a value exactly half way rounds
up. A value that rounds to 2^12 or more does not fit, and the script stops.
The checksum makes the sum of all sixteen words 0 modulo 4096.

| word | value | hex | meaning |
| --- | --- | --- | --- |
| 0 | 0.2500 (0.2330) | `004` | w0 scaled |
| 1 | 0.4375 (0.4313) | `007` | w1 scaled |
| 2 | 0.8125 (0.7992) | `00D` | w2 scaled |
| 3 | 1.5000 (1.4793) | `018` | w3 scaled |
| 4 | 2.7500 (2.7389) | `02C` | w4 scaled |
| 5 | 5.1250 (5.1291) | `052` | w5 scaled |
| 6 | 9.6250 (9.6361) | `09A` | w6 scaled |
| 7 | 18.1250 (18.1192) | `122` | w7 scaled |
| 8 | 34.0625 (34.0671) | `221` | w8 scaled |
| 9 | 63.9375 (63.9561) | `3FF` | w9 scaled |
| 10 | 119.0625 (119.0749) | `771` | w10 scaled |
| 11 | 1.8515625 (1.8515794) | `ED0` | r |
| 12 | | `AAA` | test pattern |
| 13 | | `555` | test pattern |
| 14 | | `F0F` | test pattern |
| 15 | | `227` | checksum |

The value column gives the stored value and, in parentheses, the scaled
weight or r before rounding, from the tt run of commit 23fec2a.

The top cell `rom16x12` is 107.3 by 60.6 um (6502 um2). `layout/rom16x12.tcl`
reads the five cells from their built GDS and places them from their sizes
and pins. The decoder sits left of the array, with its wordline pins on the
array's, and the twelve columns abut the array's bottom edge, column b under
bitlines 2b and 2b + 1. Below the decoder the four address latches are
stacked, mirrored, so that the decoder's address and clock tracks run down
between their met2 stripes and jog into the q and qb of their latch in the
gap above it. The latch of A[0] is level with the columns' select tracks and
shares its vss rail with theirs. The clock buffer is at the bottom, under
the latches' clk and clkb. Its clkp reaches the decoder's clk track on met3,
and that track carries it up to the array's precharge gates and, on met3,
over to the columns.

| cell | placed at (x, y) in um |
| --- | --- |
| `rom_decoder` | (0.5, 25.4) |
| `rom_array` | (11.3, 25.4) |
| `rom_column` b | (11.3 + 8 b, 15.1) |
| `rom_alatch` of A[1], A[0], A[2], A[3], mirrored | (0.38, 20.6), (0.38, 15.3), (0.38, 10.05), (0.38, 4.8) |
| `rom_clkbuf` | (5.83, 0) |

| port | layer and edge |
| --- | --- |
| `a[0]` to `a[3]`, `clk` | met3, left edge, at the height of their latch or of the clock buffer |
| `q[0]` to `q[11]` | met2, bottom edge, at x = 15.3 + 8 b |
| `vdd`, `vss` | met2, bottom edge, at x = 0.4 and 1.01 |

The `read` bench reads all sixteen words of the extracted `rom16x12` in one
transient. The clock period is 10 ns with 0.1 ns edges. The address of each
word changes 0.2 ns after a rising edge and is read in the high phase after
the next one, so the address latches must hold it (DR12). Each output carries
20 fF. Each bit is sampled 0.1 ns before the falling edge and compared with
the expected words, which `make rom-contents` writes to
`bench/read_expected.sp` from the contents file. The bench prints
`words_ok`, `bit_errors` and `access_ns`, the largest time from the 50 %
point of a rising clock edge to the last 50 % crossing of a bit that changes
from the word before. `tests/rom_read.test` runs the bench on an ideal
stand-in of the top cell (`tests/cases/read_rom16x12.spice`), which sign-off
never uses.

`signoff sim signoff/rom.toml read --samples 0` on the content of commit
47cb889 gives these figures.

| corner | `words_ok` | `bit_errors` | `access_ns` |
| --- | --- | --- | --- |
| tt | 16 | 0 | 0.882 |
| ss | 16 | 0 | 1.315 |
| ff | 16 | 0 | 0.640 |

`check/rom_access.tcl` compares `access_ns` at ss with a hand calculation
of the slowest read, a rising clk that ends in a falling q. The path is cut
into seven stages, and each takes 0.69 R_eq C, with R_eq = (3/4) VDD / I_DSAT
of the device that makes the edge and the R_eq of series devices added. C
holds the net's capacitors in the extracted cells and the gates and
diffusions on it, and the clkp net adds the clk pins of the decoder, the
array and all twelve columns. The bitline stage discharges the bitline, its
column pin and the sense node through the cell and mux nfets in series, at
(3/4) VDD over their summed R_eq, from VDD to the switching point of the
sense inverter. I_DSAT, the gate and drain capacitance of a 0.84/0.15 fet and
that switching point (the inverter with its input tied to its output) come
from an operating point and an AC run of `design/rom_devices.sp` at the
corner, and are scaled by width or by gate area. The slowest row, bitline
and column pin are taken. The bench must lie within a factor of 2 of the sum
either way.

The `rom_access` entry of `tests/run.tcl` extracts `rom_array`,
`rom_column`, `rom_decoder` and `rom_clkbuf`, runs `signoff sim
signoff/rom.toml read --corner ss --samples 0` and then `tclsh
check/rom_access.tcl -corner ss`. On the content of commit 1ce9470, R_eq is
5224 ohm for the unit nfet and 10771 ohm for the unit pfet, the inverter
switches at 0.902 V, and the bench's 1.315 ns is 1.553 times the sum. The
last column gives the stage delays of word 4 (bit 4 falls on bl[8]) in a
diagnostic copy of the ss run on the content of commit 47cb889.

| stage | R_eq (ohm) | C (fF) | hand (ns) | ss run (ns) |
| --- | --- | --- | --- | --- |
| clock buffer, clk to clkn | 4388 | 21.5 | 0.066 | 0.280 for both |
| clock buffer, clkn to clkp | 1131 | 169.0 | 0.133 | |
| nand4 into the wordline inverter | 17554 | 14.6 | 0.178 | 0.222 |
| wordline inverter into wl[1] | 2262 | 64.8 | 0.102 | 0.192 |
| bitline bl[12] to 0.902 V at the sense node | 10449 | 23.7 | 0.146 | 0.281 |
| sense inverter | 5385 | 9.8 | 0.037 | 0.089 |
| output latch into q and 20 fF | 10449 | 25.8 | 0.187 | 0.239 |
| total | | | 0.847 | 1.303 |

The wordline inverter, the bitline and the sense inverter take 1.9 to 2.4
times their hand figure in the run. The hand calculation leaves out the slope
of each stage's input, the mux's threshold drop, which keeps the sense node
up until the bitline is a threshold below VDD, and the keeper on the sense
node. The routes of the top cell are not in the cell extractions either
(about 7 fF more on clkp in the extracted `rom16x12`).

## Results

`.ci/run` on a clean clone of commit 3daba23 ends `signoff run
signoff/cxdac.toml` in SIGNOFF OPEN with only pending rows failing in spec.
DRC, pex, lef and rebuilt pass for every cell, LVS for every cell but the
two rings (below), and the three faults are caught. The figures below are
from that run. (Its `make test` failed one case, layout-6.1, whose expected
counts had not followed the five ground units and three small units; the
case was corrected in the next commit.)

| row | limit | tt | ss | ff | over 30 samples |
| --- | --- | --- | --- | --- | --- |
| `ratio_min` | at least 1.834008 | 1.85085 | 1.84085 | 1.86086 | 1.84789 (tt) |
| `ratio_max` | at most 1.909091 | 1.88034 | 1.86975 | 1.89201 | 1.88292 (tt) |
| `b4_range` (w0) | at least 0.70 | 0.8755 | 0.9755 | 0.7485 | 0.8652 (tt) |
| `msb_settle` (ns) | at most 5 | 2.463 | 3.469 | 1.817 | 3.538 (ss) |
| `bit_settle` (ns) | at most 5 | 2.463 | 3.469 | 1.817 | |
| `dac_area` (um2) | at most 20,000 | 19,801 | | | |
| `trim_step` (w0) | at most 0.25 | 0.2313 | 0.2218 | 0.2446 | |
| `trim_range_pos` (w0) | at least 8 | 13.48 | 13.09 | 14.06 | |
| `trim_range_neg` (w0) | at least 8 | 13.71 | 13.31 | 14.30 | |
| `trim_centre` (mV) | at least 6 | 16.24 | 12.65 | 14.73 | 11.52 (tt) |
| `reset_residue` (LSB) | at most 0.1 | under 1e-6 | 1.8e-4 | under 1e-6 | |
| `droop` (LSB), at 125 C | at most 0.1 | | 0.0137 | 0.0464 | |
| `offset` (mV) | -6 to 6 | -0.020 | -0.020 | -0.020 | -1.738 to 2.793 (tt) |
| `offset_sigma` (mV) | at most 2 | | | | 1.438 (tt) |
| `cmp_delay` (ns) | at most 1.5 | 0.702 | 1.130 | 0.457 | |
| `kickback` (LSB) | at most 0.25 | 0.211 | 0.137 | 0.055 | |
| `offset_on_dac` (mV) | -6 to 6 | -0.930 | -0.630 | -1.952 | |

The comparator on the DAC flips at trim code 62, 51 and 54 at tt, ss and
ff, and at codes 44 to 72 over the 30 samples at tt (`trim_code` of the
`dac_offset` bench).

The `weights`, `settle`, `trim` and `reset` benches load `top` and `rep`
with the extracted `strongarm`, its clock held low, because they read
settled levels and no decision. The `cmp` bench also prints the input noise
(248, 294 and 227 uV rms at tt, ss and ff) and the integration time t_int
(0.209, 0.367 and 0.125 ns), from `signoff sim signoff/cxdac.toml cmp
--samples 0` on the content of the commit that merged the comparator. The
noise is about 0.2 w0, so three sigma of it alone exceeds the b4 range at
ff, and `signoff/pending` carries the budget to the calib bench.

`kickback` was 0.255 LSB at ss on the first ladder, with the balanced edges
deciding high. Its record of attempts is kept in the section on the
replica above.

`msb_settle` is the slower of the two b10 edges, the rising one at every
corner. `bit_settle` also times both edges of every lower bit, b0 to b9, one
bit every 120 ns with its edges 60 ns apart and no reset between the bits,
and takes the slowest of all 22 edges. The step of b0 (0.23 LSB at ss) lies
inside the 0.25 LSB band, so b0 reads 0 ns. In place of a fixed 50 ps step
the deck tightens the charge and truncation tolerances, which keeps one run
near 7 s and each edge within 35 ps of the fixed-step result. The slowest
edge is the b10 rise at every corner, and b10 falls in 1.382, 2.453 and
0.859 ns. In `signoff sim` runs on the content of commit 36b9751,
`msb_switch_half` gave 7.22 ns on both rows at ss. With the pfet of the bit
3 driver at half width (`tests/faults/bit3_driver_half.patch`) the falling
edge of bit 3 at ss moved from 1.216 to 1.334 ns and `bit_settle` stayed at
3.471 ns, so that fault stands in `signoff/pending`.

The calib rows of INL, missing codes and ENOB are in the section on the
behavioural loop. The two
trim range rows are out of reach with six bits: 31 steps above code 32 and
32 below would need a step of 0.258 w0, past the 0.25 w0 limit of the
step, and the retune raised w0 against the same bank. Both rows stand in
`signoff/pending` with their figures.

LVS of sign-off refuses `guard_p` and `guard_n` because their schematics
hold no device. Tests layout-5.1 to 5.3 extract each ring with Magic and
require the one net of its port and no device.

In `make test`, `weights_agree` holds the hand calculation within 0.5 % per
ratio and 1 % per weight, `numpy_weights` the numpy solve within 1 % per
weight at tt, and `settle_estimate` the slower b10 edge at ss within a
factor of 1.5 of its hand estimate. Their figures in the same CI run:

| check | figure | limit |
| --- | --- | --- |
| `weights_agree` | worst ratio -0.108 % (link 10, ss), worst weight -0.440 % (w0, ss) | 0.5 % per ratio, 1 % per weight |
| `numpy_weights` | worst +0.208 % (w9); +2.175 % without the devices' capacitance, +9.436 % without the comparator's load | 1 % per weight |
| `settle_estimate` | bench over estimate 1.239 on the rising edge at ss (3.471 ns against 2.801 ns) | factor of 1.5 |

Both weight checks take the comparator's load on `top` from
`design/load.txt`. The load falls for large steps of `top`, because the
pair's common source follows `inp` while the tail is off: at ff it is
43.8 fF for a small step, 45.6 fF at 0.15 vref and 39.3 fF at 0.4 vref.
The hand calculation solves each bit with the load at its own step, which
brings ratio 10 from +0.98 % to -0.07 % of the bench at ff. The numpy solve
is linear and takes the load of a small step.

## Ladder design

`design/ratio.tcl` computes the link-ratio window from the thesis
parameters n = 8, m = 1, n_msb = 1, r_msb = 2 and epsilon = 0.05, after
*Design and Implementation of a Digitally Compensated N-Bit C-xC SAR ADC
Model*, sections 5.2.2 and 5.2.3: r_min 1.834008, r_max 1.909091, r_nom
1.871549 and x 2.463867. The ladder uses a = 5 and b = 14 units, and `rep`
is made of 11 units and three small units. `make ratio` takes the extracted
parasitic of each link, the MIM corner parameters of the kit, the drain
capacitance of the reset device at each corner (`design/device.txt`, 1.262
fF at tt, 1.406 fF at ss and 1.124 fF at ff from `make device`) and the
comparator's load on `top` (`design/load.txt` from `make load`), and prints
the b4 range w0 + w1 + w2 + w3 - w4 at each corner.

Calibration measures b4 with b0 to b3, so the range of that measurement is
1 + r + r^2 + r^3 - r^4 in w0 for a common ratio r of links 1 to 4. On the
first ladder, with a termination of seven units, links 1 to 4 came out
highest (up to 1.900 at ff) and the range was 0.40 w0 at ff. The ratio of
link k + 1 is set by the series capacitor of row k against everything
below it, so rows 0 to 2 carry less series capacitance and the termination
is three units. Row 3 keeps its 14 units, and links 1 to 4 sit near 1.851
at tt. Whole units are too coarse for that step, so each retuned row has
two fine units, MIMs of their own centred in unit slots, and dummies in its
remaining slots. The fine units follow the units over the corners to about
1 %, which moves a ratio by about 0.05 %.

| row | series capacitor | fine unit | series capacitance at tt |
| --- | --- | --- | --- |
| 0 | 9 units and 2 fine units | 2.84 x 2.84 um, 17.9 fF | 10.04 units |
| 1 | 11 units and 2 fine units | 3.05 x 3.05 um, 20.5 fF | 12.19 units |
| 2 | 12 units and 2 fine units | 3.28 x 3.28 um, 23.5 fF | 13.37 units |
| 3 to 9 | 14 units | | 14 units |

Link ratios of the `weights` bench on the extracted `cxdac` in the same CI
run as the results above:

| link | tt | ss | ff |
| --- | --- | --- | --- |
| 1 | 1.8509 | 1.8441 | 1.8608 |
| 2 | 1.8531 | 1.8431 | 1.8658 |
| 3 | 1.8509 | 1.8408 | 1.8635 |
| 4 | 1.8515 | 1.8419 | 1.8631 |
| 5 | 1.8727 | 1.8626 | 1.8847 |
| 6 | 1.8787 | 1.8684 | 1.8907 |
| 7 | 1.8803 | 1.8698 | 1.8920 |
| 8 | 1.8802 | 1.8693 | 1.8908 |
| 9 | 1.8774 | 1.8689 | 1.8891 |
| 10 | 1.8618 | 1.8582 | 1.8800 |

Outside CI, `design/crossings.tcl` ran the `weights` and `settle` benches
on the cells of the retuned ladder (the content of commit c98cd76) at the
crossings of the specification's ranges. Every ratio stays in the window,
the b4 range above 0.70 w0 and the slowest edge within 5 ns:

| crossing | ratio_min | ratio_max | b4_range (w0) | rise (ns) | fall (ns) |
| --- | --- | --- | --- | --- | --- |
| ss, -40 C, 1.62 V | 1.84032 | 1.87007 | 0.9794 | 3.941 | 1.758 |
| ff, 125 C, 1.62 V | 1.86365 | 1.89206 | 0.7401 | 2.111 | 1.454 |
| ss, 125 C, 1.62 V, low passives | 1.86399 | 1.89264 | 0.7334 | 2.811 | 2.002 |
| ff, -40 C, 1.98 V, high passives | 1.83973 | 1.86928 | 0.9853 | 2.247 | 1.048 |

The `reset` bench at ss, -40 C (`signoff sim signoff/cxdac.toml reset
--corner ss --at temp=-40 --samples 0` on the same cells) gives a residue
of 6.2e-4 LSB.

The `cmp` bench on the extracted `strongarm` ran at the same crossings
(`tclsh design/crossings.tcl cmp` on the content of commit 23fec2a, no
mismatch). The decision time stays within the 1.5 ns of `cmp_delay`:

| crossing | delay (ns) | t_int (ns) | noise (uV rms) |
| --- | --- | --- | --- |
| ss, -40 C, 1.62 V | 1.322 | 0.462 | 176.2 |
| ff, 125 C, 1.62 V | 0.779 | 0.250 | 325.5 |
| ss, 125 C, 1.62 V, low passives | 1.131 | 0.366 | 294.8 |
| ff, -40 C, 1.98 V, high passives | 0.457 | 0.126 | 222.7 |

The `read` bench on the extracted `rom16x12` ran at the same crossings
(`tclsh design/crossings.tcl read` on the content of commit 6c51517) and
read all sixteen words at each, with no bit error:

| crossing | `words_ok` | `access_ns` |
| --- | --- | --- |
| ss, -40 C, 1.62 V | 16 | 1.282 |
| ff, 125 C, 1.62 V | 16 | 0.932 |
| ss, 125 C, 1.62 V, low passives | 16 | 1.312 |
| ff, -40 C, 1.98 V, high passives | 16 | 0.653 |

The `trim`, `dac_offset`, `kickback` and `calib` benches ran at the two
crossings that `signoff sim` reaches with `--at` (`--corner ss --at
temp=-40` and `--corner ff --at temp=125 --at vdd=1.62`, content of commit
b625159). `trim` and `dac_offset` meet their rows at both. Two benches fail,
and both stand in `signoff/pending`:

| crossing | bench | result |
| --- | --- | --- |
| ss, -40 C, 1.62 V | `kickback` | 0.482 LSB, against the 0.25 LSB of the row |
| ss, -40 C, 1.62 V | `calib` | the engine stops: the b10 directions lie 2.89 w0 apart (limit 2 w0); headroom -1.29 w0 with a reset residue of 1.82 w0 |
| ff, 125 C, 1.62 V | `calib` | the engine stops on a saturated b4 down direction; headroom -1.59 w0 with a trim residue of -0.83 w0 |

The passive crossings of these four benches were not run.
