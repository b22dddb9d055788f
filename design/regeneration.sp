strongarm at the drawn sizes: latch transconductance, node capacitances and output drive
* design/sweep.tcl puts the corner's models, .temp and .param vdd in front of
* this body. two copies of the core of strongarm with clk high and both
* inputs at vcm, the buffer outputs held low as they are until lp falls.
* copy a is the metastable point, lp = ln = vdd/2, driven in antiphase so
* that the lp-ln coupling counts twice, as in regeneration. copy b is the
* integration: lp and ln at vdd as reset leaves them, xp and xn at 3 vdd/4,
* about halfway down the threshold they fall before the latch nfets
* conduct, driven in antiphase; its pair gives gm_pair and i_tail for
* reference. then the output path after a decision for outp, one copy a
* stage: its input at the new rail, its output held at vdd/2, the next
* stage's output still at the old rail; the source holding the output
* reads the drive current and the node capacitance. diffusion areas are
* those of a lone finger as the device generator draws it, 0.29 um beyond
* the gate. cref is a known 10 fF read the same way, as a check of the
* sign and the scale.
.subckt core inp inn lp ln xp xn bp bn vdd vss
xtail1 tail vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1 xp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2 xp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa3 xp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa4 xp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa5 xp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa6 xp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa7 xp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa8 xp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb1 xn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb2 xn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb3 xn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb4 xn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb5 xn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb6 xn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb7 xn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xb8 xn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln1 lp ln xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln2 lp ln xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln3 ln lp xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln4 ln lp xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp1 lp ln vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlp2 ln lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1 lp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 ln vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 xp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 xn vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp1 bp lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn1 bp lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp3 bn ln vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn3 bn ln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
* lp fallen: the buffer's pfet lifts bp
xbp1 bp1 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn1 bp1 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2 sp1 bp1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn2 sp1 bp1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
vbp1 bp1 0 dc {vdd/2} ac 1
vsp1 sp1 0 {vdd}
* bp risen: the second buffer's nfet pulls sp down
xbp2b sp2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbn2b sp2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp1b outp2 sp2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp2b outp2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn1b outp2 sp2 sa2 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn2b sa2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
vsp2 sp2 0 dc {vdd/2} ac 1
voutp2 outp2 0 0
* sp fallen: the nand's pfet lifts outp against the other nand's inputs
xsp1c outp3 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp2c outp3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn1c outp3 0 sa3 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn2c sa3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp3c vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp4c vdd outp3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn3c vdd vdd sb3 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn4c sb3 outp3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
voutp3 outp3 0 dc {vdd/2} ac 1
xa vcm vcm lpa lna xpa xna 0 0 vdd 0 core
xb vcm vcm lpb lnb xpb xnb 0 0 vdd 0 core
vlpa lpa 0 dc {vdd/2} ac 1
vlna lna 0 dc {vdd/2} ac 1 180
vlpb lpb 0 dc {vdd}
vlnb lnb 0 dc {vdd}
vxpb xpb 0 dc {0.75 * vdd} ac 1
vxnb xnb 0 dc {0.75 * vdd} ac 1 180
vvdd vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
cref cr 0 10f
vcr cr 0 dc 0 ac 1
.control
set num_threads=1
op
let gm_nfet = (@m.xa.xln1.msky130_fd_pr__nfet_01v8[gm] + @m.xa.xln2.msky130_fd_pr__nfet_01v8[gm]) * 1e6
let gm_pfet = @m.xa.xlp1.msky130_fd_pr__pfet_01v8[gm] * 1e6
let gm_pair = 8 * @m.xb.xa1.msky130_fd_pr__nfet_01v8[gm] * 1e6
let i_tail = -2 * i(vxpb) * 1e6
echo "gm_nfet = $&gm_nfet"
echo "gm_pfet = $&gm_pfet"
echo "gm_pair = $&gm_pair"
echo "i_tail = $&i_tail"
let i_bp = abs(i(vbp1)) * 1e6
let i_sp = abs(i(vsp2)) * 1e6
let i_out = abs(i(voutp3)) * 1e6
echo "i_bp = $&i_bp"
echo "i_sp = $&i_sp"
echo "i_out = $&i_out"
ac lin 1 1meg 1meg
let c_lp = -imag(i(vlpa)) / (2 * pi * 1e6) * 1e15
let c_x = -imag(i(vxpb)) / (2 * pi * 1e6) * 1e15
let c_bp = -imag(i(vbp1)) / (2 * pi * 1e6) * 1e15
let c_sp = -imag(i(vsp2)) / (2 * pi * 1e6) * 1e15
let c_out = -imag(i(voutp3)) / (2 * pi * 1e6) * 1e15
echo "c_bp = $&c_bp"
echo "c_sp = $&c_sp"
echo "c_out = $&c_out"
let cref = -imag(i(vcr)) / (2 * pi * 1e6) * 1e15
echo "c_lp = $&c_lp"
echo "c_x = $&c_x"
echo "cref = $&cref"
.endc
.end
