* ---------------------------------------------------------------------------------------------
* zcd.sp: current comparator hysteresis, delay and duty
* ---------------------------------------------------------------------------------------------
.include ../cells/bias.sp
.include ../cells/zcd.sp
.param vdd=1.8
.param fs=5e6

* ---- supplies and bias ----
* The cell and the bias cell have separate supplies, so idd is the cell's alone.
vdd   vdd   0 {vdd}
vddb  vddb  0 {vdd}
.param ref_rout=10Meg ref_vpin=0.70
vrefb vrefb 0 {vdd}
irefb vrefb irefb {10u - (vdd - ref_vpin) / ref_rout}
rrefb vrefb irefb {ref_rout}
venb  enb   0 {vdd}
xb irefb enb rdyb vcm vz vzh vzk vbn vbnc vbp vbpc iampb idacb vddb 0 bias
viampb iampb 0 {vdd-1.1}
vidacb idacb 0 {vdd-1.1}

* ---- enable and comparator on ----
* From logic outputs (1 ns edges, 1.5 kOhm): both high from 0.1 us, on low from 16 us for the idle
* current, en low from 18 us for the off current
vens  ens   0 pwl(0 0 0.1u 0 0.101u {vdd} 18u {vdd} 18.001u 0)
ren   ens   en 1.5k
vcmp  cmps  0 pwl(0 0 0.1u 0 0.101u {vdd} 16u {vdd} 16.001u 0)
rcmp  cmps  cmp 1.5k

* ---- input ----
* input: 10 uA sine at fs from 1 us to 4 us (whole cycles), then a slow triangle +-3 uA for the hysteresis
.param t1=1u t2=4u
vtri tri 0 pwl(0 0 4u 0 5.5u -3 10.5u 3 15.5u -3 16u 0)
bsig isig 0 v = 10*sin(2*pi*fs*(time-t1))*u(time-t1)*u(t2-time) + v(tri)
* isig is in uA; current into iin
bin 0 iin i = 1e-6*v(isig)
* products for the input impedance at the fundamental (sine and cosine parts of v(iin) - vcm)
bzs zs 0 v = (v(iin)-v(vcm))*sin(2*pi*fs*(time-t1))
bzc zc 0 v = (v(iin)-v(vcm))*cos(2*pi*fs*(time-t1))
* the OTA output that feeds iin: about 50 fF
cin iin 0 50f
xz iin out en cmp vcm vbn vbnc vbp vbpc vdd 0 zcd
* the trim counter's input and wiring
cout out 0 20f
* output normalised to the supply, for thresholds at vdd/2 at any corner
bon on 0 v = v(out)/v(vdd)

* ---- measurements ----
.control
set num_threads=1
save v(isig) v(iin) v(vcm) v(out) v(on) i(vdd) v(zs) v(zc)
tran 0.2n 20u 0 0.5n
* delay from the input zero crossing to the output crossing vdd/2 (both edges, 5th cycle)
meas tran dr trig v(isig) val=0 rise=1 td=2.05u targ v(on) val=0.5 rise=1 td=2.05u
meas tran df trig v(isig) val=0 fall=1 td=2.05u targ v(on) val=0.5 fall=1 td=2.05u
meas tran tr1 when v(on)=0.5 rise=8
meas tran tf1 when v(on)=0.5 fall=8
meas tran tr2 when v(on)=0.5 rise=9
meas tran vmx max v(iin) from=2u to=3.8u
meas tran vmn min v(iin) from=2u to=3.8u
meas tran zsi integ v(zs) from=2u to=3.8u
meas tran zci integ v(zc) from=2u to=3.8u
meas tran ion avg i(vdd) from=2u to=3.8u
meas tran iidle avg i(vdd) from=17u to=18u
meas tran ioff avg i(vdd) from=19u to=20u
meas tran outidle max v(out) from=16.5u to=18u
meas tran iup find v(isig) when v(on)=0.5 rise=1 td=5.6u
meas tran idn find v(isig) when v(on)=0.5 fall=1 td=10.6u
let delay_ns = 1e9*max(dr, df)
let duty_pct = 100*(tf1-tr1)/(tr2-tr1)
let zin_ohm = sqrt(zsi^2+zci^2)*2/1.8e-6/10e-6
let vin_pk_mv = 1e3*max(vmx-v(vcm)[0], v(vcm)[0]-vmn)
let hyst_ua = (iup-idn)/2
let offset_ua = (iup+idn)/2
let idd_ua = -1e6*ion
let idd_idle_ua = -1e6*iidle
let idd_off_ua = -1e6*ioff
let out_idle_v = outidle
print delay_ns duty_pct zin_ohm vin_pk_mv hyst_ua offset_ua idd_ua idd_idle_ua idd_off_ua out_idle_v
.endc
.end
