reset device leakage from a node below vss, ff 125 C
* second review, case 4: during calibration node 7 sits near -0.18 V while
* rst is low. the leakage budget is 4 nA (0.1 LSB over 55 ns on 330 fF).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
.param vdd=1.98
xm node 0 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
vnode node 0 dc -0.18
vvcm vcm 0 dc {vdd/2}
.control
set num_threads=1
op
let leak_na = i(vnode) * 1e9
echo "node at -0.18 V: $&leak_na nA"
alter vnode dc = 0
op
let leak_na = i(vnode) * 1e9
echo "node at 0 V: $&leak_na nA"
.endc
.end
