# iwacx

iwacx is a library of SKY130 layout primitives, drawn in Magic Tcl, and an
8-bit C-xC capacitive DAC tiled from them for charge-redistribution SAR
converters. The DAC is calibrated by Bit Weight Estimation. Its switch
drivers, a StrongARM comparator, the estimation engine in Tcl and a 16 by 12
weight ROM complete the block, and every part is designed at transistor level
and checked after extraction.

The capacitor ladder `cxc_ladder` and its primitives are built and signed
off. The bottom-plate switch, its drivers and the guard rings are drawn as
cells of their own, and the DAC block `cxdac` is tiled from them with the
trim bank and has a LEF view. The comparator, the ROM and the calibration
loop are not built yet. Every row, cell, bench and fault still missing is
listed in `signoff/pending`, which CI prints.

## Requirements

The flow needs Magic 8.3, ngspice, Tcl 8.6 with tcllib, Python 3 with numpy,
GNU make, patch, the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`) and
`signoff`, the project's sign-off command. `signoff` is required. Its last
line is the verdict, and only a last line `SIGNOFF PASS` means signed off. A
last line `SIGNOFF OPEN` means that every failing item is a row of
`signoff/pending`.

## Use

On a fresh machine, two commands build and test the project:

| command | does |
| --- | --- |
| `make` | draws every cell to `build/gds`, writes the LEF view of `cxdac` to `build/lef`, extracts `cxc_ladder` and writes its per-link parasitics to `build/ratio/parasitic.txt` |
| `make test` | runs the tests, the `weights_agree` comparison of bench and hand calculation and the `numpy_weights` comparison of bench and numpy solve, and ends in a line `N passed, N failed` |

Other targets:

| command | does |
| --- | --- |
| `make ratio` | prints the link-ratio window of the thesis and the ten link ratios of the drawn ladder at tt, ss and ff |
| `make weights` | runs the `weights` bench at the three corners without mismatch |
| `make signoff` | runs `signoff run` on `signoff/cxdac.toml` and `signoff/rom.toml` |
| `make device` | reruns `design/device.sp` and rewrites `design/device.txt` |
| `make lef` | copies the built LEF view to the committed `lef/cxdac.lef`, which the `rebuilt` check of sign-off compares with `build/lef/cxdac.lef` |
| `make trim` | runs `design/trim_sizing.sp`: the trim step and the range of each sign in units of w0 at tt, ss and ff, on the schematic and the extracted `trim_bank` |

`.ci/run` is what CI runs on a fresh clone. It installs missing packages,
then runs `make`, `make test` and both sign-off configurations, prints
`signoff/pending` and the wall time of each stage.

## Cells

| cell | contents |
| --- | --- |
| `cap_unit` | one 4 um by 4 um `sky130_fd_pr__cap_mim_m3_1`, plates strapped to the cell edges |
| `cap_xunit` | a row of three units in parallel |
| `cxc_link` | one link: a shunt C of 5 units, a series xC of 14 units, the `nfet_01v8_lvt` reset device of 2/0.35 um from the node to `vcm`, and a met1 shield on `vss` under every floating plate and route |
| `dummy_ring` | 66 dummy units around the array, both plates on `vss` |
| `cxc_ladder` | the termination, eleven links, the replica `rep`, the dummy ring and the shield |
| `bp_switch` | bottom-plate switch of one bit: two pfet fingers from `vref` to `p` and one nfet finger from `p` to `vss`, 0.84/0.15 um each, gate `in` |
| `drv_inv` | driver inverter, pfet 0.84/0.15 um, nfet 0.42/0.15 um |
| `drv_nand2` | 2-input NAND driver, pfets 0.84/0.15 um in parallel, nfets 0.84/0.15 um in series |
| `drv_nor2` | 2-input NOR driver, pfets 1.68/0.15 um in series, nfets 0.42/0.15 um in parallel |
| `guard_p` | P+ substrate ring on `vss` under a met1 ring, around an opening of given width and height |
| `guard_n` | N-well ring with an N+ tap on `vdd` under a met1 ring, around an opening of given width and height |
| `cap_small` | one 2 um by 2 um `sky130_fd_pr__cap_mim_m3_1` on the smallest pitch the MIM rules allow, 5.0 um by 3.54 um |
| `cxdac` | the DAC block: `cxc_ladder`, a switch and its driver per bit, the trim gates and switches, `trim_bank`, one `guard_n` and one `guard_p` ring around all slices |
| `trim_bank` | the offset trim of `rep`: 63 bank units in six binary groups, a ground group and one coupling unit on the floating node `t`, the `nfet_01v8_lvt` reset device of `t` of 2/0.35 um, a ring of dummy units and a met1 shield on `vss` |

Each cell has a Magic script in `layout/` and a hand-written netlist of the
same name in `netlist/`. The unit counts of the ladder are set once in
`design/ladder.tcl`; the ground group of the trim bank is set in
`layout/trim_bank.tcl` and its netlist.

### Switch column

The switch and driver cells are slices one ladder row (6.0 um) tall, to be
stacked in a column to the right of the ladder. Each slice has its nfets on
the left, over a P tap under the `vss` rail, and its pfets on the right, in
an N well that runs through the top and bottom edges to the `vdd` rail over
an N tap, so that stacked slices share one well strip and both rails. The
signal pins are met2 strips at the cell edges, at the height of the
ladder's `p` bus (3.99 to 4.49 um in the row).

- `bp_switch` abuts the ladder's right edge: its `vss` rail meets the shield
  and `p` meets the ladder's `p[k]`. `vref` is a met1 rail between the pfets
  and the `vdd` rail, and `in` leaves at the right edge.
- A driver is placed mirrored about its right edge against the switch, so
  that the two wells and `vdd` rails merge and `y` meets `in`. Its inputs
  `a` and `b` leave at its other edge.
- `bp_switch::draw` takes the pfet finger count, the nfet finger count and
  the finger width; its footprint is the same for 0.84 um and 0.42 um
  fingers.

Sizes, areas, device counts and wiring capacitance from `signoff run
signoff/cxdac.toml --only drc,lvs,pex` at commit 3e315d6, where every cell
passes drc and pex. `lvs` matches the four slices; it refuses the two rings
because their schematics hold no device, which `signoff/pending` lists, and
tests layout-5.1 to 5.3 check their extracted nets instead.

| cell | ports | size (um) | area (um2) | devices | wiring (fF) |
| --- | --- | --- | --- | --- | --- |
| `bp_switch` | `in p vref vdd vss` | 6.93 by 6.0 | 41.58 | 3 | 7.57 |
| `drv_inv` | `a y vdd vss` | 5.61 by 6.0 | 33.66 | 2 | 4.90 |
| `drv_nand2` | `a b y vdd vss` | 7.87 by 6.0 | 47.22 | 4 | 7.98 |
| `drv_nor2` | `a b y vdd vss` | 7.87 by 6.0 | 47.22 | 4 | 8.50 |
| `guard_p` | `vss` | 17.4 by 7.4, opening 16.0 by 6.0 | 128.76 | none | 0 |
| `guard_n` | `vdd` | 9.8 by 7.8, opening 8.0 by 6.0 | 76.44 | none | 7.84 |

### cxc_ladder ports

| port | direction | function |
| --- | --- | --- |
| `p[10:0]` | in | bottom plates of the shunt C of each link, driven between `vss` and `vdd` |
| `top` | inout | node 10, the DAC output to the comparator |
| `rep` | inout | replica of `top` for the comparator's other input |
| `rst` | in | gate of the reset devices, high resets every node to `vcm` |
| `vcm` | in | reset level, vdd/2 |
| `vss` | supply | ground, dummies and shield |

### trim_bank ports

| port | direction | function |
| --- | --- | --- |
| `q[5:0]` | in | bottom plates of the six bank groups, driven between `vss` and `vref`; met2 on the left edge |
| `rep` | inout | the replica node of `cxc_ladder`, met4 at the top left corner |
| `rst` | in | gate of the reset device of `t` |
| `vcm` | in | reset level of `t`, vdd/2 |
| `vss` | supply | ground group, dummies, shield and the body of the reset device |

## DAC block

`cxdac` has the ladder at the origin and, to its right, the bit column,
the trim column and `trim_bank`. The switch of bit k sits in ladder row
k + 2, so that its `p` meets the ladder's `p[k]` across the rings, with its
`drv_inv` mirrored against it. The trim drivers abut the bit drivers at
their `vss` rails, in rows offset by 4.2 um so that the input pins of the
two columns stay apart: the `rstb` inverter, the `drv_nor2` of `trim[5]`
and the five `drv_nand2` of `trim[4]` to `trim[0]`, each gate with a
mirrored `bp_switch` whose `p` runs to its `q` line of `trim_bank`.

The slices keep 0.45 um from an nfet to the well, so no ring fits between
the nfets and the pfets. `guard_n` therefore encloses both columns, joined
to the bit column's well strip and `vdd` rails at both ends, and `guard_p`
encloses `guard_n`, joined to the ladder's shield and the trim bank's.
Every switch and driver is inside both rings, and every pfet inside the
N-well ring on `vdd`.

The inputs rise from the drivers to met3 tracks that run down to the bottom
edge; `rst` and `rstb` reach the trim gates on met4. `rst` and `vcm` run
from the ladder's lines along the bottom edge to the trim bank. `rep` runs
from the ladder's band on met4 to the trim bank's `rep`, over a met3 strip
on `vss` where it leaves the ladder, and a met4 line on `vss` lies between
it and the plates of `top` and `p[10]`. `top` and `rep` reach the left edge
over met3 strips on `vss`.

| port | side | layer | function |
| --- | --- | --- | --- |
| `b[10:0]`, `trim[5:0]` | bottom | met3 | bit controls and trim code |
| `vss` | bottom | met1 | ground, shields and `guard_p` |
| `vcm`, `rst` | top, on the ladder's lines | met2 | reset level and reset |
| `vref`, `vdd` | top | met2 | reference of the switches, supply of the drivers and `guard_n` |
| `top`, `rep` | left | met4 | comparator node and its replica |

Results of `signoff run signoff/cxdac.toml --only drc,lvs,pex,lef,rebuilt`
at commit d762605; every other cell passes as before, with `guard_p` and
`guard_n` left to tests layout-5.1 to 5.3.

| figure | value |
| --- | --- |
| size | 226.54 um by 84.0 um |
| area (`cxdac.area_um2`, the `dac_area` row) | 19,029 um2, against at most 20,000 |
| devices matched by lvs | 582: 470 MIM units, 58 pfets, 41 nfets, 13 `nfet_01v8_lvt` |
| wiring capacitance | 1971 fF |
| drc, lef (24 pins, all metal covered), rebuilt | pass |

The trim column beside the bit column sets the width: the two columns with
their rings take 31.7 um besides the ladder's 155.1 um and the trim bank's
40.0 um. In the extracted netlist of the same sign-off run at commit
e20af5a, the block adds to `rep` 0.26 fF to `p10`, 0.20 fF to `vdd`,
0.09 fF to `vref` and under 0.03 fF to `b[10]`, and 20 fF to `vss`; `top`
and `rep` each gain 0.05 fF to `vcm` and 0.04 fF to `rst`, and the ladder's
inner nodes are unchanged.

`lef/cxdac.lef` is written by Magic's `lef write` from the built GDS, with
the ports' directions and uses set first; its first line is a comment that
names `make lef`.

The `msb_switch_half` fault (`tests/faults/msb_switch_half.patch`) draws the
b10 switch as `bp_switch_half`, with 0.42 um fingers in the same footprint,
and netlists it alike. On a patched copy, `make gds` and `signoff run
signoff/cxdac.toml --only lvs` match `cxdac` with 582 devices at commit
e20af5a. It is to fail `spec:msb_settle`, which waits for the settle bench
in `signoff/cxdac.toml` (`signoff/pending`).

## Ladder design

`design/ratio.tcl` computes the link-ratio window from the thesis
parameters n = 8, m = 1, n_msb = 1, r_msb = 2 and epsilon = 0.05, after
*Design and Implementation of a Digitally Compensated N-Bit C-xC SAR ADC
Model*, sections 5.2.2 and 5.2.3: r_min 1.834008, r_max 1.909091, r_nom
1.871549 and x 2.463867.
The ladder uses a = 5 and b = 14 units with a termination of seven whole
units, and `rep` is made of 13 units. The ratios come from the extracted
parasitic of each link, the MIM corner parameters of the kit and the drain
capacitance of the reset device at each corner (`design/device.txt`).

Each floating node n0 to n9, `top` and `rep` is reset by one
`nfet_01v8_lvt` of W = 2 um and L = 0.35 um, the choice of the reset study
(Choice), and so is the trim node `t`. `make device` at commit d762605
gives its drain 1.262 fF at tt, 1.406 fF at ss and 1.124 fF at ff. Its
routing in the layout adds 0.185 fF from each node to `vss` over that of the
1/0.15 um device it replaces (`make` at commit d762605 against cbcc4d7),
which the study's simulated extremes of 1.84788 and 1.89900 leave out. At
about 0.0023 a femtofarad on every node (the reset study, Candidates) that
is +0.0004 on both extremes, as the figures below show against the study's.

Link ratios of the `weights` bench on the extracted ladder, from
`signoff sim signoff/cxdac.toml weights --samples 0` at commit d762605:

| link | tt | ss | ff |
| --- | --- | --- | --- |
| 1 | 1.8936 | 1.8905 | 1.8993 |
| 2 | 1.8875 | 1.8794 | 1.8982 |
| 3 | 1.8827 | 1.8735 | 1.8944 |
| 4 | 1.8814 | 1.8717 | 1.8933 |
| 5 | 1.8810 | 1.8712 | 1.8930 |
| 6 | 1.8809 | 1.8710 | 1.8929 |
| 7 | 1.8809 | 1.8709 | 1.8929 |
| 8 | 1.8809 | 1.8709 | 1.8929 |
| 9 | 1.8809 | 1.8709 | 1.8929 |
| 10 | 1.8545 | 1.8483 | 1.8619 |

The extremes of the same run, and the mismatch rows of `signoff run
signoff/cxdac.toml --only spec` at the same commit:

| figure | value | limit |
| --- | --- | --- |
| `ratio_min` | 1.84829 at ss (tt 1.85454, ff 1.86189) | at least 1.834008 |
| `ratio_max` | 1.89934 at ff (tt 1.89365, ss 1.89053) | at most 1.909091 |
| `ratio_min_mc` | 1.8521, 30 samples at tt | at least 1.834008 |
| `ratio_max_mc` | 1.8961, 30 samples at tt | at most 1.909091 |
| `cxc_ladder` area | 13,003 um2 | |

The margin to r_max is 0.0098, against 0.0114 with the 1/0.15 um device
(1.8977 at ff, the same bench at commit cbcc4d7).

In the `weights_agree` check of `make test` at commit d762605, `make ratio`
agrees with the bench within 0.1 % on every ratio at every corner (worst
+0.087 % on link 1 at ss), against a limit of 0.5 %.

In the `numpy_weights` check of `make test` at commit d762605, the numpy
solve of the extracted ladder agrees with the `weights` bench at tt within
0.054 % on every weight (worst w1), against a limit of 1 %. Without the reset
devices' junction and overlap capacitance the solve would be off by +2.107 %
at w0 (DR7).

## Trim design

A trim step of at most w0/4 at `top` is about 0.09 fF on `rep`, far under the
smallest MIM, so the six bits of `trim_bank` drive a floating node `t` that
reaches `rep` through one unit, and a ground group of N_g units on `t` sets
the attenuation. All units are 2 um by 2 um, so that the ratios within the
bank follow the MIM corners. `make trim` runs `design/trim_sizing.sp`, which
measures w0 at `top` and the shift of `rep` in the same transient, on the
extracted ladder with the schematic and with the extracted bank.

With N_g = 43 and 18 inner rows, `make trim` gave 0.240 w0 at tt on the
schematic and 0.258 w0 on the extracted bank. The extraction adds about
1.1 fF per unit from `t` to the unit's bottom plate and 0.9 fF from `t` to
`rep` (build/extracted/trim_bank.spice), so the bank has N_g = 50 in 20 inner
rows. Results of `make trim` at commit d762605, with the 2/0.35 um reset
device on every node and on `t`, in units of w0:

| figure | tt | ss | ff |
| --- | --- | --- | --- |
| w0 at `top`, of vref | 0.704611e-3 | 0.748827e-3 | 0.652727e-3 |
| step, extracted bank | 0.2417 | 0.2361 | 0.2494 |
| code 32 to code 0, extracted bank | -7.732 | -7.598 | -7.973 |
| code 32 to code 63, extracted bank | +7.494 | +7.361 | +7.728 |
| step, schematic bank | 0.2277 | 0.2248 | 0.2316 |

Against the 1/0.15 um device (the same command at commit cbcc4d7, which
repeats the figures of f118947), w0 is 1.3 to 1.4 % lower and the figures
in units of w0 are 0.9 to 1.2 % larger; the extracted step at ff, 0.2465
before, is now 0.0006 under w0/4.

`trim_bank` is 40.0 um by 82.27 um (3,291 um2): 8 by 22 units with the ring,
and the reset device below it. `signoff run signoff/cxdac.toml --only
drc,lvs,pex,lef,rebuilt` at commit d762605 passes it with 177 devices.
