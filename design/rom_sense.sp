rom column read on the schematic
* design/rom_sense.tcl adds the corner's .lib, .temp and vdd in front of this
* body and runs it from the project's root. each bitline is 40 fF with the
* array's precharge pfet and one cell nfet whose gate rises with clk; the
* cell on bl0 is programmed (its drain on the bitline), the one on bl1 is
* not. the address moves in the low phases, so that from q low the reads
* are bl1, bl0, bl1: 1, 0, 1, each with a 5 ns high phase.
* clkb lags clk by 0.1 ns, as behind a clock buffer: when clk falls the
* latch must close before the precharge pulls sense_b down.
.include netlist/rom_column.spice
.param edge=0.1n skew=0.1n
xcolumn bl0 bl1 s0 s1 clk clkb q vdd 0 rom_column
vvdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n {edge} {edge} {5n-edge} 10n)
vclkb clkb 0 pulse({vdd} 0 {5n+skew} {edge} {edge} {5n-edge} 10n)
vwl wl 0 pulse(0 {vdd} 5n {edge} {edge} {5n-edge} 10n)
vs0 s0 0 pwl(0 0 12n 0 {12n+edge} {vdd} 22n {vdd} {22n+edge} 0)
vs1 s1 0 pwl(0 {vdd} 12n {vdd} {12n+edge} 0 22n 0 {22n+edge} {vdd})

* array side of the two bitlines
xprecharge0 bl0 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xprecharge1 bl1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xcell0 bl0 wl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xcell1 open wl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
cbl0 bl0 0 40f
cbl1 bl1 0 40f
cload q 0 20f
.ic v(q)=0

.control
set num_threads=1
tran 5p 35n
meas tran supply find v(vdd) at=1n
let half = supply / 2

* first read: an unprogrammed bitline
meas tran first_sense min v(xcolumn.sense) from=5n to=10n
meas tran first_q find v(q) at=9.9n

* second read: a stored 0, then the low phase
meas tran zero_delay trig v(clk) val=$&half rise=1 td=14n targ v(q) val=$&half fall=1 td=14n
meas tran zero_q find v(q) at=19.9n
meas tran zero_hold max v(q) from=20n to=25n

* third read: back to 1, then the low phase
meas tran one_delay trig v(clk) val=$&half rise=1 td=24n targ v(q) val=$&half rise=1 td=24n
meas tran one_q find v(q) at=29.9n
meas tran one_hold min v(q) from=30n to=35n
.endc
.end
