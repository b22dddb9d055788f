reset study: calibration resets, nodes from the rails, droop state
* design/reset_study.tcl puts the corner header, the candidate ladder and
* the sequence's sources (d0 to d10, rst, force, f*) in front of this body.
xdut p10 p9 p8 p7 p6 p5 p4 p3 p2 p1 p0 top rep 0 rst vcm 0 n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 cxc_ladder_nodes
vvcm vcm 0 {vdd/2}

* plate drive in place of the switches
rp0 p0 d0 1k
rp1 p1 d1 1k
rp2 p2 d2 1k
rp3 p3 d3 1k
rp4 p4 d4 1k
rp5 p5 d5 1k
rp6 p6 d6 1k
rp7 p7 d7 1k
rp8 p8 d8 1k
rp9 p9 d9 1k
rp10 p10 d10 1k

* rails for the forced cases, open otherwise
sf0 n0 fn0 force 0 rail
sf1 n1 fn1 force 0 rail
sf2 n2 fn2 force 0 rail
sf3 n3 fn3 force 0 rail
sf4 n4 fn4 force 0 rail
sf5 n5 fn5 force 0 rail
sf6 n6 fn6 force 0 rail
sf7 n7 fn7 force 0 rail
sf8 n8 fn8 force 0 rail
sf9 n9 fn9 force 0 rail
sftop top ftop force 0 rail
sfrep rep frep force 0 rail
.model rail sw vt=0.5 vh=0.1 ron=1 roff=1e15

.control
set num_threads=1
tran $&tstep $&tstop 0 $&tmax
foreach name top n0 n1 n2 n3 n4 n5 n6 n7 n8 n9
  meas tran droop_$name find v($name) at=$&droop_start
  meas tran droop_end_$name find v($name) at=$&droop_end
end
linearize v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(top) v(rep) v(vcm)
set wr_singlescale
set wr_vecnames
wrdata reset_study.data v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(top) v(rep) v(vcm)
.endc
.end
