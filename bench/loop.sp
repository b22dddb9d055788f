* behavioural loop: static ramp and coherent sine through model/cxc_sar.va
* loop_params.sp in the working folder loads the osdi model and sets the weights,
* the noise in lsb, the seed and the model's conversion; calib/post.tcl writes it
.include loop_params.sp

.param amplitude={128 * 10 ** (-0.5 / 20)}
.param frequency={401 / (4096 * 1n)}

.model sar cxc_sar a0={a0} a1={a1} a2={a2} a3={a3} a4={a4} a5={a5} a6={a6} a7={a7} a8={a8} a9={a9} a10={a10}
+ d0={d0} d1={d1} d2={d2} d3={d3} d4={d4} d5={d5} d6={d6} d7={d7} d8={d8} d9={d9} d10={d10}
+ lowest={lowest} truncate={truncate}

* ramp of 65536 points from 0 to 255 lsb
vstep step 0 0
eramp ramp_in 0 step 0 {255 / 65535}
nramp ramp_in ramp_code sar

* sine of 401 cycles in 4096 samples at -0.5 dBFS (full scale 128 lsb, half of 2^8),
* one gaussian noise value per sample;
* the grid source only puts breakpoints on the sample times
vsine sine_clean 0 sin(127.5 {amplitude} {frequency})
vnoise sine_in sine_clean dc 0 trrandom(2 1n 0.5n {noise_lsb} 0)
nsine sine_in sine_code sar
vgrid grid 0 pulse(0 1 0 0.25n 0.25n 0.25n 1n)
rgrid grid 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vstep 0 65535 1
wrdata ramp.txt v(ramp_in) v(ramp_code)
tran 0.25n 4097n 0 0.25n
wrdata sine.txt v(sine_in) v(sine_code)
.endc
.end
