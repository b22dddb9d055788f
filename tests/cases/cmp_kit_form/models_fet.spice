* test case: the delvto line of the nfet with a term added
.subckt  sky130_fd_pr__nfet_01v8_lvt  d g s b  mult=1
.param  l = 1 w = 1
+ swx_vth = {sw_vth0_lvt+sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
Mlvt  d g s b lvt_model l = {l} w = {w}
+ delvto = {swx_vth*(0.5*8/l+0.5)}
.ends sky130_fd_pr__nfet_01v8_lvt

.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+ 
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.14/w} nrs = {0.14/w}
+ sa = 0 sb = 0 sd = 0
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}
+ swx_nrds = {89.1*nf/w+443.5}

Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} nf = {nf}
* + deltox = 0.3*(sw_tox_lv_corner - sw_tox_lv_nom)
* + delvto = {swx_vth*2}
+ delvto = {swx_vth*(0.01*8/l+0.99)*(0.02*7/w+0.98)*(0.002*50/(w*l)+0.998)+0.001}
* + mulvsat = sw_vsat_sky130_fd_pr__nfet_01v8

.model nshort_model.1 nmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
Mp  d g s b pshort_model
+ delvto = {swx_vth*(0.1*8/l+0.9)}
.ends sky130_fd_pr__pfet_01v8
