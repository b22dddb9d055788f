* stand-in for cxdac in the kickback bench: top and rep each a capacitor to
* vss with a reset device to vcm, and b[6] coupled to top. the deck sets
* top_ground and rep_ground; top's capacitance is top_ground plus the
* coupling to b[6].
.subckt cxdac b[10] b[9] b[8] b[7] b[6] b[5] b[4] b[3] b[2] b[1] b[0] rst trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] top rep vcm vref vdd vss
ctop top vss {top_ground}
crep rep vss {rep_ground}
cb6 b[6] top 20f
xtop_reset top rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
xrep_reset rep rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
.ends
