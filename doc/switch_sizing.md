# Bottom-plate switch sizing

Each bottom-plate switch of `cxdac` is an inverter whose pfet connects the plate to `vref` and whose nfet connects it to `vss`, drawn in fingers of 0.84 um at L = 0.15 um. The rising plate is driven by the pfet and the falling one by the nfet, so the two finger counts are chosen apart (the architecture, Cells). The counts below were swept at ss (1.62 V, 125 C, cap high) on the extracted ladder with every bottom plate on a switch of the swept size, b10 driven through its inverter, and the gate of one planned comparator input device (nfet, 16 um by 0.5 um) on `top` and on `rep`. Settling is timed from the driver input to `top` within 0.25 LSB of its value 50 ns later, on a 50 ps grid.

| pfet fingers | nfet fingers | b10 rise (ns) | b10 fall (ns) | b10 fingers halved: rise (ns) | halved: fall (ns) |
|---|---|---|---|---|---|
| 1 | 1 | 6.54 | 2.29 | 13.93 | 5.43 |
| 1 | 2 | 6.54 | 1.08 | 13.94 | 2.33 |
| 2 | 1 | 3.19 | 2.29 | 6.49 | 5.48 |
| 2 | 2 | 3.23 | 1.08 | 6.49 | 2.33 |
| 3 | 1 | 2.08 | 2.33 | 4.29 | 5.49 |
| 3 | 2 | 2.19 | 1.08 | 4.29 | 2.33 |

The chosen switch has two pfet fingers and one nfet finger. Its slower edge is the rising one at 3.19 ns, which leaves 36 % of the 5 ns limit, inside the wanted margin of 25 % to 50 % in time. One pfet finger misses the limit (6.54 ns), and three fingers only add driver load and clock feedthrough. With the b10 fingers halved to 0.42 um, the chosen counts settle in 6.49 ns on the rising edge, so the `msb_switch_half` fault fails the settling row (the design review of the architecture, DR5). All eleven bit switches and the six trim switches use the same cell.

The table was made by `tclsh design/sweep.tcl design/settle_sweep.sp ss` after `make`. The settling row itself is measured by the `settle` bench on the extracted `cxdac`.
