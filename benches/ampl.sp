* ---------------------------------------------------------------------------------------------
* ampl.sp: amplitude loop on an envelope model
* ---------------------------------------------------------------------------------------------
.include ../cells/bias.sp
.include ../cells/ampl.sp
.param vdd=1.8
* Every node 1 TOhm to ground: after the uic start the clamp's sense node qbd and comparator
* node kn carry almost no current, and without it ngspice took some 35 Newton iterations a point
* and over 10 minutes for one run (a few pA against the 29 nA target fingers)
.option rshunt=1e12
.param it=31u f0=5e6 deq=-0.05 w0=31.4159265e6

* ---- supplies and bias ----
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
.param ref_rout=10Meg ref_vpin=0.70
vrefb vrefb 0 {vdd}
irefb vrefb irefb {10u - (vdd - ref_vpin) / ref_rout}
rrefb vrefb irefb {ref_rout}
venb enb 0 {vdd}
xb irefb enb rdyb vcm vz vzh vzk vbn vbnc vbp vbpc iampb idacb vddb 0 bias
viampb iampb 0 {vdd-1.1}
vidacb idacb 0 {vdd-1.1}
vmode mode 0 0
vfr fr 0 {f0}
* en from a logic output (1 ns edges, 1.5 kOhm); rdy at 1.6 us, or at 5 us in the open-loop runs
vens ens 0 pwl(0 0 0.1u 0 0.101u {vdd})
ren ens en 1.5k
brdy rdy 0 v = {vdd}*u(time-1.6u-3.4u*v(mode))
* bench reference (the bias cell sinks 10 uA out of iref_amp) and the DAC's I_T sink
iref iref_amp 0 10u
iita ita 0 {it}
* CDTA1's tail node, held at 0.35 V; the cell sinks itail1 from it
vtail itail1 0 0.35

* ---- envelope model ----
* la = ln(A / 1 uA) obeys d(la)/dt = (delta - deq) w0 / 2, with delta read from the cell's tail 1,
* from the 2 uA kick, held until rdy in mode 0. Mode 1 is open loop with the amplitude set by aol:
* 10 uA, then 12 uA from 5 us (delta_min, the inputs still regulated), then 0 from 34 us (delta_max).
brun run 0 v = v(rdy)/{vdd}*(1-v(mode))
bdl dl 0 v = -i(vtail)/{it} - 1
bla 0 la i = 1n*v(run)*(v(dl)-{deq})*{w0}/2
cla la 0 1n ic=0.693147
* open-loop amplitude (uA), mode 1
vaol aol 0 pwl(0 0 0.5u 0 0.6u 10 5u 10 5.1u 12 34u 12 34.1u 0)
bamp amp 0 v = (1-v(mode))*exp(min(v(la),3.5)) + v(mode)*v(aol)
bp 0 ipk_p i = 1e-6*v(amp)*sin(2*pi*v(fr)*time)*(v(run)+v(mode))
bn 0 ipk_n i = -1e-6*v(amp)*sin(2*pi*v(fr)*time)*(v(run)+v(mode))
* CDTA3's x outputs: about 50 fF each
* DC on the detector inputs, zero but in runs 5 and 6
idcp 0 ipk_p dc 0
idcn 0 ipk_n dc 0
cpp ipk_p 0 50f
cpn ipk_n 0 50f

* ---- device under test ----
xa ipk_p ipk_n ita itail1 iref_amp en rdy vcm vbn vbnc vbp vbpc vdd 0 ampl
.control
set num_threads=1

* ---- run 1: closed loop at 5 MHz ----
save v(amp) v(dl) i(vdd) v(ipk_p) @m.xa.xmo1.msky130_fd_pr__nfet_01v8[id] @m.xa.xmo2.msky130_fd_pr__nfet_01v8[id] @m.xa.xmo3.msky130_fd_pr__nfet_01v8[id] @m.xa.xmo4.msky130_fd_pr__nfet_01v8[id] @m.xa.xmo5.msky130_fd_pr__nfet_01v8[id] @m.xa.xmo6.msky130_fd_pr__nfet_01v8[id] @m.xa.xmo7.msky130_fd_pr__nfet_01v8[id]
tran 2n 30u 0 2n uic
let irf = @m.xa.xmo1.msky130_fd_pr__nfet_01v8[id]+@m.xa.xmo2.msky130_fd_pr__nfet_01v8[id]+@m.xa.xmo3.msky130_fd_pr__nfet_01v8[id]+@m.xa.xmo4.msky130_fd_pr__nfet_01v8[id]+@m.xa.xmo5.msky130_fd_pr__nfet_01v8[id]+@m.xa.xmo6.msky130_fd_pr__nfet_01v8[id]+@m.xa.xmo7.msky130_fd_pr__nfet_01v8[id]
meas tran t90 when v(amp)=9 rise=1
meas tran apk max v(amp) from=1.6u to=30u
meas tran aset avg v(amp) from=25u to=30u
meas tran dset avg v(dl) from=25u to=30u
meas tran dmx max v(dl) from=29u to=30u
meas tran dmn min v(dl) from=29u to=30u
meas tran ion avg i(vdd) from=25u to=30u
meas tran iref avg irf from=25u to=30u
meas tran vppk max v(ipk_p) from=25u to=30u
meas tran vpmn min v(ipk_p) from=25u to=30u
let t90_us = 1e6*(t90-0.1u)
let overshoot_pct = 100*(apk-aset)/aset
let delta_pct = 100*dset
let amp_ua = aset
let ripple_pct = 100*(dmx-dmn)/2
let idd_ua = -1e6*ion - 1e6*31e-6
let ref_ua = 1e6*iref
let vpin_mv = 1e3*(vppk-vpmn)/2
print t90_us overshoot_pct delta_pct amp_ua ripple_pct idd_ua ref_ua vpin_mv

* ---- run 2: open loop at 5 MHz, rectifier at 10 uA and the delta range ----
* rect_err is the rectified current into vint, integrator held, against (2/pi) 10 uA / 32.
reset
alter vmode dc=1
save v(dl) v(ipk_p) @m.xa.xqo.msky130_fd_pr__pfet_01v8[id] @m.xa.xhp.xko.msky130_fd_pr__pfet_01v8[id] @m.xa.xhn.xko.msky130_fd_pr__pfet_01v8[id]
tran 2n 46u 0 2n uic
let irt = @m.xa.xqo.msky130_fd_pr__pfet_01v8[id]+@m.xa.xhp.xko.msky130_fd_pr__pfet_01v8[id]+@m.xa.xhn.xko.msky130_fd_pr__pfet_01v8[id]
meas tran irect avg irt from=2u to=5u
meas tran dmax avg v(dl) from=45u to=46u
meas tran dmin avg v(dl) from=33u to=34u
meas tran vp2 max v(ipk_p) from=33u to=34u
meas tran vm2 min v(ipk_p) from=33u to=34u
let rect_err_pct = 100*(abs(irect)/(10e-6*2/pi/32) - 1)
set irect5m = "$&irect"
let delta_max_pct = 100*dmax
let delta_min_pct = 100*dmin
let vpin12_mv = 1e3*(vp2-vm2)/2
print rect_err_pct delta_min_pct delta_max_pct vpin12_mv

* ---- runs 3 and 4: the rectifier at 2.5 MHz and 9 MHz ----
reset
alter vmode dc=1
alter vfr dc=2.5e6
save @m.xa.xqo.msky130_fd_pr__pfet_01v8[id] @m.xa.xhp.xko.msky130_fd_pr__pfet_01v8[id] @m.xa.xhn.xko.msky130_fd_pr__pfet_01v8[id]
tran 2n 5u 0 2n uic
let irt = @m.xa.xqo.msky130_fd_pr__pfet_01v8[id]+@m.xa.xhp.xko.msky130_fd_pr__pfet_01v8[id]+@m.xa.xhn.xko.msky130_fd_pr__pfet_01v8[id]
meas tran irect avg irt from=2u to=4.8u
let rect_err_2m5_pct = 100*(abs(irect)/(10e-6*2/pi/32) - 1)
print rect_err_2m5_pct
reset
alter vmode dc=1
alter vfr dc=9e6
save @m.xa.xqo.msky130_fd_pr__pfet_01v8[id] @m.xa.xhp.xko.msky130_fd_pr__pfet_01v8[id] @m.xa.xhn.xko.msky130_fd_pr__pfet_01v8[id]
* 2 ns steps, as run 3 (55 points a cycle at 9 MHz)
tran 2n 5u 0 2n uic
let irt = @m.xa.xqo.msky130_fd_pr__pfet_01v8[id]+@m.xa.xhp.xko.msky130_fd_pr__pfet_01v8[id]+@m.xa.xhn.xko.msky130_fd_pr__pfet_01v8[id]
meas tran irect avg irt from=2u to=4.8u
let rect_err_9m_pct = 100*(abs(irect)/(10e-6*2/pi/32) - 1)
print rect_err_9m_pct

* ---- runs 5 and 6: +-7 uA of DC at 10 uA, 5 MHz ----
* The DC has the signal's sign on each input (+7 uA into ipk_p and -7 uA into ipk_n, then the
* reverse), as a DC on node 2 puts it on CDTA3's xb and xc. The reading's change against run 2
* over the same window is the detector's DC error.
reset
alter vmode dc=1
alter vfr dc=5e6
alter idcp dc=7u
alter idcn dc=-7u
save @m.xa.xqo.msky130_fd_pr__pfet_01v8[id] @m.xa.xhp.xko.msky130_fd_pr__pfet_01v8[id] @m.xa.xhn.xko.msky130_fd_pr__pfet_01v8[id]
tran 2n 5.2u 0 2n uic
let irt = @m.xa.xqo.msky130_fd_pr__pfet_01v8[id]+@m.xa.xhp.xko.msky130_fd_pr__pfet_01v8[id]+@m.xa.xhn.xko.msky130_fd_pr__pfet_01v8[id]
meas tran irect avg irt from=2u to=5u
let dcp = 100*(irect/$irect5m - 1)
set dcp = "$&dcp"
reset
alter vmode dc=1
alter vfr dc=5e6
alter idcp dc=-7u
alter idcn dc=7u
save @m.xa.xqo.msky130_fd_pr__pfet_01v8[id] @m.xa.xhp.xko.msky130_fd_pr__pfet_01v8[id] @m.xa.xhn.xko.msky130_fd_pr__pfet_01v8[id]
tran 2n 5.2u 0 2n uic
let irt = @m.xa.xqo.msky130_fd_pr__pfet_01v8[id]+@m.xa.xhp.xko.msky130_fd_pr__pfet_01v8[id]+@m.xa.xhn.xko.msky130_fd_pr__pfet_01v8[id]
meas tran irect avg irt from=2u to=5u
let dcm = 100*(irect/$irect5m - 1)
let dcp = $dcp
let detector_dc_pct = dcp
if abs(dcm) > abs(dcp)
  let detector_dc_pct = dcm
end
print dcp dcm detector_dc_pct
.endc
.end
