rom devices: on-resistance, gate and drain capacitance of 0.84/0.15 fets
* design/sweep.tcl puts the corner's models, .temp and .param vdd in front of
* this body. on-resistance is 50 mV over the operating-point current with
* the gate at its rail. gate capacitance is read with the device on and its
* diffusions at their rail, drain capacitance with the device off and the
* drain at 0.75 vdd, the middle of a bitline's fall to vdd/2; both at 1 MHz.
* rref and cref are a known 1 kOhm and 10 fF read the same way, as a check
* of the sign and the scale. the diffusions have the area and perimeter
* that the extraction gives a 0.84 um finger of the project's cells.
.param vds=0.05
xnr nr vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
vnr nr 0 dc {vds}
xpr pr 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
vpr pr 0 dc {vdd - vds}
xng 0 ng 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
vng ng 0 dc {vdd} ac 1
xpg vdd pg vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
vpg pg 0 dc 0 ac 1
xnd nd 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
vnd nd 0 dc {0.75 * vdd} ac 1
xpd pd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 pd=2.26 as=0.2436 ps=2.26
vpd pd 0 dc {0.75 * vdd} ac 1
vvdd vdd 0 {vdd}
rref rr 0 1k
vrr rr 0 dc {vds}
cref cr 0 10f
vcr cr 0 dc 0 ac 1
.control
set num_threads=1
op
let ron_nfet = v(nr) / abs(i(vnr))
let ron_pfet = (v(vdd) - v(pr)) / abs(i(vpr))
let ron_ref = v(rr) / abs(i(vrr))
echo "ron_nfet = $&ron_nfet"
echo "ron_pfet = $&ron_pfet"
echo "ron_ref = $&ron_ref"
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
