switch sizing: b10 settling at ss against the pfet and nfet finger counts
* extracted ladder, every bottom plate on a switch of the swept size, b10
* driven through its inverter, a comparator input device on top and rep.
* the 0.42 um rows have the b10 fingers halved. the lsb is the b10 step
* over 256 times the sum of the weights over w10 (2.194, weights bench, tt).
.include build/extracted/cxc_ladder.spice
.param pfingers=2 nfingers=1 width=0.84 width10=0.84
.subckt switch in p vref vdd vss width=0.84
xp p in vref vdd sky130_fd_pr__pfet_01v8 w={pfingers * width} l=0.15
xn p in vss vss sky130_fd_pr__nfet_01v8 w={nfingers * width} l=0.15
.ends
.subckt driver a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
xladder p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 top rep 0 rst vcm 0 cxc_ladder
xloadp 0 top 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5
xloadn 0 rep 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.5
vvdd vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
vrst rst 0 pwl(0 {vdd} 100n {vdd} 100.05n 0)
vb b10 0 pwl(0 0 120n 0 120.05n {vdd} 180n {vdd} 180.05n 0)
xdriver b10 g10 vdd 0 driver
xswitch10 g10 p10 vdd vdd 0 switch width={width10}
xswitch9 vdd p9 vdd vdd 0 switch
xswitch8 vdd p8 vdd vdd 0 switch
xswitch7 vdd p7 vdd vdd 0 switch
xswitch6 vdd p6 vdd vdd 0 switch
xswitch5 vdd p5 vdd vdd 0 switch
xswitch4 vdd p4 vdd vdd 0 switch
xswitch3 vdd p3 vdd vdd 0 switch
xswitch2 vdd p2 vdd vdd 0 switch
xswitch1 vdd p1 vdd vdd 0 switch
xswitch0 vdd p0 vdd vdd 0 switch
.control
set num_threads=1
option reltol=1e-4 method=gear
foreach width 0.84 0.42
  foreach pcount 1 2 3
    foreach ncount 1 2
      alterparam pfingers = $pcount
      alterparam nfingers = $ncount
      alterparam width10 = $width
      reset
      tran 50p 240n
      meas tran start find v(top) at=119n
      meas tran rise_final find v(top) at=170.025n
      meas tran fall_final find v(top) at=230.025n
      let band = 0.25 * (rise_final - start) * 2.194 / 256
      let out_rise = (time gt 120.025n) and (time lt 170.025n) and (abs(v(top) - rise_final) gt band)
      let out_fall = (time gt 180.025n) and (time lt 230.025n) and (abs(v(top) - fall_final) gt band)
      let rise_ns = (vecmax(out_rise * time) - 120.025n) * 1e9
      let fall_ns = (vecmax(out_fall * time) - 180.025n) * 1e9
      echo "pfet $pcount nfet $ncount b10 finger $width: rise $&rise_ns ns, fall $&fall_ns ns"
    end
  end
end
.endc
.end
