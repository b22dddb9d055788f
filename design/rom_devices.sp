rom devices: saturation current, gate and drain capacitance of 0.84/0.15 fets, and the sense inverter's switching point
* design/sweep.tcl puts the corner's models, .temp and .param vdd in front of
* this body. the saturation current is read with drain and gate at vdd and
* source and bulk at 0 (mirrored for the pfet). gate capacitance is read
* with the device on and its diffusions at their rail, drain capacitance
* with the device off and the drain at 0.75 vdd, both at 1 MHz. rref and
* cref are a known 1 kOhm and 10 fF read the same way, as a check of the
* sign and the scale. the diffusions have the area and perimeter that the
* extraction gives a 0.84 um finger of the project's cells.
* the sense inverter of rom_column is repeated here with its input tied to
* its output, so that the operating point is its switching point; its
* widths are printed for the check to compare with the column's.
.param sense_wp=1.68 sense_wn=0.42
xns ns ns 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
vns ns 0 dc {vdd}
xps ps ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
vps ps 0 dc 0
xng 0 ng 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
vng ng 0 dc {vdd} ac 1
xpg vdd pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
vpg pg 0 dc 0 ac 1
xnd nd 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
vnd nd 0 dc {0.75 * vdd} ac 1
xpd pd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
vpd pd 0 dc {0.75 * vdd} ac 1
xsp sw sw vdd vdd sky130_fd_pr__pfet_01v8 w={sense_wp} l=0.15
xsn sw sw 0 0 sky130_fd_pr__nfet_01v8 w={sense_wn} l=0.15
vwp wp 0 dc {sense_wp}
vwn wn 0 dc {sense_wn}
vvdd vdd 0 {vdd}
rref rr 0 1k
vrr rr 0 dc {vdd}
cref cr 0 10f
vcr cr 0 dc 0 ac 1
.control
set num_threads=1
op
let idsat_nfet = abs(i(vns)) * 1e6
let idsat_pfet = abs(i(vps)) * 1e6
let ron_ref = v(rr) / abs(i(vrr))
let supply = v(vdd)
let vswitch = v(sw)
let sense_wp = v(wp)
let sense_wn = v(wn)
echo "idsat_nfet = $&idsat_nfet"
echo "idsat_pfet = $&idsat_pfet"
echo "ron_ref = $&ron_ref"
echo "supply = $&supply"
echo "vswitch = $&vswitch"
echo "sense_wp = $&sense_wp"
echo "sense_wn = $&sense_wn"
ac lin 1 1meg 1meg
let cgate_nfet = -imag(i(vng)) / (2 * pi * 1e6) * 1e15
let cgate_pfet = -imag(i(vpg)) / (2 * pi * 1e6) * 1e15
let cdrain_nfet = -imag(i(vnd)) / (2 * pi * 1e6) * 1e15
let cdrain_pfet = -imag(i(vpd)) / (2 * pi * 1e6) * 1e15
let cref = -imag(i(vcr)) / (2 * pi * 1e6) * 1e15
echo "cgate_nfet = $&cgate_nfet"
echo "cgate_pfet = $&cgate_pfet"
echo "cdrain_nfet = $&cdrain_nfet"
echo "cdrain_pfet = $&cdrain_pfet"
echo "cref = $&cref"
.endc
.end
