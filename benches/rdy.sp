* ----------------------------------------------------------------------------
* rdy.sp  enable to rdy of the loaded bias cell
* ----------------------------------------------------------------------------
.include ../cells/bias.sp
.param vdd=1.8
vs vdd 0 {vdd}

* ---- reference and enable ----
.param ref_rout=10Meg ref_vpin=0.70
vrefs vrefs 0 {vdd}
iiref vrefs iref {10u - (vdd - ref_vpin) / ref_rout}
rref  vrefs iref {ref_rout}
vens  ens   0 pwl(0 0 0.5u 0 0.501u {vdd})
ren   ens   en 1.5k

* ---- device under test and its loads ----
.include lib/bias_loads.sp

* The run ends 2 us after enable, so a late rdy up to 2 us still gives a figure; a sample whose rdy
* never rises voids the run.
.control
set num_threads=1
save en rdy
tran 2n 2.5u 0 2n
meas tran t_en when v(en)=0.9 rise=1
meas tran t_r when v(rdy)=0.9 rise=1
let a = 1e6*(t_r - t_en)
echo "t_rdy_us = $&a"
.endc
.end
