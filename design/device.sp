reset device drain capacitance
* design/device.tcl adds the corner's .lib, .temp and vdd in front of this
* body. the device is drawn as in cxc_link: drain on the node at vcm, gate
* on rst and source on vcm, both at ac ground, body on vss. cref is a
* known 10 fF read the same way, as a check of the sign and the scale.
xm d 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
vd d 0 dc {vdd/2} ac 1
cref r 0 10f
vr r 0 dc {vdd/2} ac 1
.control
set num_threads=1
ac lin 1 1meg 1meg
let cdrain = -imag(i(vd)) / (2 * pi * 1e6) * 1e15
let cref = -imag(i(vr)) / (2 * pi * 1e6) * 1e15
print cdrain cref
.endc
.end
