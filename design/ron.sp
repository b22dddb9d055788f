bottom-plate switch on-resistance and plate capacitance
* design/sweep.tcl puts the corner's models, .temp and .param vdd in front of
* this body. the b10 switch pair as in bp_switch (two pfet fingers to vref,
* one nfet finger to vss) is held in the state at the end of each edge: pfet
* on with the plate 50 mV below vref (rising), nfet on with the plate 50 mV
* above vss (falling). on-resistance is 50 mV over the operating-point
* current, and the plate capacitance, off device included, is read at 1 MHz.
* rref and cref are a known 1 kOhm and 10 fF read the same way, as a check
* of the sign and the scale.
.param vds=0.05
xpr1 pr 0 vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpr2 pr 0 vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xnr1 pr 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
vpr pr 0 dc {vdd - vds} ac 1
xpf1 pf gf vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xpf2 pf gf vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xnf1 pf gf 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
vpf pf 0 dc {vds} ac 1
vgf gf 0 {vdd}
vvdd vdd 0 {vdd}
vvref vref 0 {vdd}
rref rr 0 1k
vrr rr 0 dc {vds}
cref cr 0 10f
vcr cr 0 dc 0 ac 1
.control
set num_threads=1
op
let ron_pfet = (v(vref) - v(pr)) / abs(i(vpr))
let ron_nfet = v(pf) / abs(i(vpf))
let ron_ref = v(rr) / abs(i(vrr))
echo "ron_pfet = $&ron_pfet"
echo "ron_nfet = $&ron_nfet"
echo "ron_ref = $&ron_ref"
ac lin 1 1meg 1meg
let cplate_rise = -imag(i(vpr)) / (2 * pi * 1e6) * 1e15
let cplate_fall = -imag(i(vpf)) / (2 * pi * 1e6) * 1e15
let cref = -imag(i(vcr)) / (2 * pi * 1e6) * 1e15
echo "cplate_rise = $&cplate_rise"
echo "cplate_fall = $&cplate_fall"
echo "cref = $&cref"
.endc
.end
