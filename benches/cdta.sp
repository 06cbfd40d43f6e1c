* ---------------------------------------------------------------------------------------------
* cdta.sp: CDTA gain, phase, offsets and tail margins
* ---------------------------------------------------------------------------------------------
* Every figure is read at a port or a top-level net, so the same deck runs on the schematic and
* on the extracted OTA, whose devices are renumbered.
.param vdd=1.8
.include ../cells/bias.sp
.include ../cells/cdta.sp

* ---- supplies and bias ----
vs vdd 0 {vdd}
vsd1 vdd1 0 {vdd}
.param ref_rout=10Meg ref_vpin=0.70
vrefb vrefb 0 {vdd}
irefb vrefb irefb {10u - (vdd - ref_vpin) / ref_rout}
rrefb vrefb irefb {ref_rout}
venb enb 0 {vdd}
xb irefb enb rdyb vcm vz vzh vzk vbn vbnc vbp vbpc iampb idacb vdd 0 bias
viampb iampb 0 {vdd-1.1}
vidacb idacb 0 {vdd-1.1}

* ---- tail sink ----
* A copy of the DAC's output stage at the same densities: an ideal I_T into a cascoded diode of
* 32 units, the same into the tail, and the cascode gate from eight bias diodes fed I_T/6.
.subckt tsink tail vdd vss it=31u
it0 vdd g    {it}
ib0 vdd vbcc {it/6}
xkb vbcc vbcc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 m=8  mult=8
xk1 m    g    vss vss sky130_fd_pr__nfet_01v8 w=4    l=2   m=32 mult=32
xk2 g    vbcc m   vss sky130_fd_pr__nfet_01v8 w=4    l=0.5 m=32 mult=32
xk3 mt   g    vss vss sky130_fd_pr__nfet_01v8 w=4    l=2   m=32 mult=32
xk4 tail vbcc mt  vss sky130_fd_pr__nfet_01v8 w=4    l=0.5 m=32 mult=32
.ends tsink

* ---- xc1: p input, supply current, offsets, gz ----
* The x outputs are held at the vcm copy (below), as in the oscillator, where they feed low-impedance inputs.
ip1 0 p1 dc 0 ac 1
vz1 z1 vz pwl(0 0 0.5u -0.15 3u 0.15)
vxa1 xa1 vcm3 0
vxb1 xb1 vcm3 0
vxc1 xc1 vcm3 0
vxe1 xe1 vcm3 0
vxf1 xf1 vcm3 0
xc1 p1 n1 z1 xa1 xb1 xc1 xe1 xf1 t1 vz vcm vbn vbnc vbp vbpc vdd1 0 cdta
xs1 t1 vdd 0 tsink it=31u
* ---- xc2: n input ----
in2 0 n2 dc 0 ac 0
vz2 z2 vz 0
xc2 p2 n2 z2 vcm vcm vcm vcm vcm t2 vz vcm vbn vbnc vbp vbpc vdd 0 cdta
xs2 t2 vdd 0 tsink it=31u
* ---- xc3..xc5: ota, z = vz + sig ----
vsig3 sig3 0 dc 0 ac 0 sin(0 0.07 1meg)
vsig4 sig4 0 dc 0 sin(0 0.13 1meg)
vsig5 sig5 0 dc 0 sin(0 0.035 1meg)
ez3 z3 vz sig3 0 1
ez4 z4 vz sig4 0 1
ez5 z5 vz sig5 0 1
vxa3 xa3 vcm3 0
vxb3 xb3 vcm3 0
vxc3 xc3 vcm3 0
vxe3 xe3 vcm3 0
vxf3 xf3 vcm3 0
vxa4 xa4 vcm3 0
* The outputs of xc3 to xc5 return to a copy of vcm. Into vcm itself, their net current (15 uA at
* a steered pair, 70 uA peak in the Gm transient) moved the bias cell's vcm and every mirror with
* it, and xc4's and xc5's 1 MHz sines, still running in the gz transient, swung vcm by 60 mV and
* reached z1 through p1 and n1.
evcm3 vcm3 0 vcm 0 1
vxa5 xa5 vcm3 0
xc3 p3 n3 z3 xa3 xb3 xc3 xe3 xf3 t3 vz vcm vbn vbnc vbp vbpc vdd 0 cdta
xc4 p4 n4 z4 xa4 vcm3 vcm3 vcm3 vcm3 t4 vz vcm vbn vbnc vbp vbpc vdd 0 cdta
xc5 p5 n5 z5 xa5 vcm3 vcm3 vcm3 vcm3 t5 vz vcm vbn vbnc vbp vbpc vdd 0 cdta
vt3 t3 ts3 0
ib3 vdd ts3 dc 0
xs3 ts3 vdd 0 tsink it=31u
xs4 t4 vdd 0 tsink it=14.6u
xs5 t5 vdd 0 tsink it=81u
* ---- knee of the tail sinks: their drain ramps down from 0.6 V (a slow ramp in a transient: a DC
*      sweep re-solved the whole bench, bias latch included, at every point and took most of the run) ----
vk31 k31 0 pwl(0 0.6 4u 0.6 7u 0.05)
vk81 k81 0 pwl(0 0.6 4u 0.6 7u 0.05)
xs6 k31 vdd 0 tsink it=31u
xs7 k81 vdd 0 tsink it=81u

* ---- initial guess ----
* The p and n inputs float on their regulated common gates. Seeding them near vcm (about vdd/2) lets
* the operating point converge at ss_hot, where it otherwise fell back to a slow transient solve
* before every analysis.
.nodeset v(p1)={vdd/2} v(n1)={vdd/2} v(p2)={vdd/2} v(n2)={vdd/2} v(p3)={vdd/2} v(n3)={vdd/2}
.nodeset v(p4)={vdd/2} v(n4)={vdd/2} v(p5)={vdd/2} v(n5)={vdd/2}

.control
set num_threads=1
* figures are kept in shell variables (a plot's vectors vanish with the next analysis)
* --- DC operating point: supply current, x offsets, tail voltages, input levels ---
op
let t = -1e6*i(vsd1)
set idd_ua = $&t
let t = 1e6*i(vxa1)
set xoff_a_ua = $&t
let t = 1e6*i(vxb1)
set xoff_b_ua = $&t
let t = 1e6*i(vxc1)
set xoff_c_ua = $&t
let t = 1e6*i(vxe1)
set xoff_e_ua = $&t
let t = 1e6*i(vxf1)
set xoff_f_ua = $&t
let t = 1e9*i(vz1)
set zoff_na = $&t
let t = v(t1)
set tail31_v = $&t
let t = v(t5)
set tail81_v = $&t
let t = 1000*(v(p1) - v(vcm))
set vp_minus_vcm_mv = $&t
let t = 1000*(v(n2) - v(vcm))
set vn_minus_vcm_mv = $&t
* --- AC, one excitation at a time (the bias bus couples the instances), 1 kHz to 5 MHz ---
* ngspice gives a single point for "ac lin 2", so three are run and the middle one is unused.
* alpha at 1 kHz; excess phase at 5 MHz (ideal 0 for p->z and for the ota, 180 for n->z); |Zin| at 5 MHz
ac lin 3 1k 5meg
let t = abs(i(vz1)[0])
set alpha_p = $&t
let t = -180/pi*cph(i(vz1))
let t = t[2]
set phi_p_deg = $&t
let t = abs(v(p1)[2])
set zin_p_ohm = $&t
alter @ip1[acmag] = 0
alter @in2[acmag] = 1
ac lin 3 1k 5meg
let t = abs(i(vz2)[0])
set alpha_n = $&t
let t = -180/pi*cph(-i(vz2))
let t = t[2]
set phi_n_deg = $&t
let t = abs(v(n2)[2])
set zin_n_ohm = $&t
alter @in2[acmag] = 0
alter @vsig3[acmag] = 1
ac lin 1 5meg 5meg
let t = -180/pi*cph(i(vxa3))
set phi_ota_deg = $&t
* the other outputs: "-" outputs against 180 deg (io1 is CDTA3 xf, io2 is CDTA2 xe)
let t = -180/pi*cph(i(vxb3))
set phi_ota_b_deg = $&t
let t = -180/pi*cph(-i(vxc3))
set phi_ota_c_deg = $&t
let t = -180/pi*cph(i(vxe3))
set phi_ota_e_deg = $&t
let t = -180/pi*cph(-i(vxf3))
set phi_ota_f_deg = $&t
let t = $phi_p_deg + $phi_ota_deg
set unshared_phase_deg = $&t
let t = 2*$phi_ota_deg + $phi_n_deg + $phi_p_deg
set loop_phase_deg = $&t
* --- knee (1 % current drop from its value at 0.6 V) of the 31 uA and 81 uA sinks, and the z-node
*     output conductance (largest slope over vz +- 0.15 V), from ramps in one transient ---
* The z ramp runs first, from the operating point, to keep the knee ramps' kick on the bias bus out
* of it. Note that gz is the peak of a ratio of derivatives and moves with the time steps.
* (a failed meas would keep an old value: knee31 and knee81 are set to -1 first)
let knee31 = -1
let knee81 = -1
tran 5n 7u
meas tran i31 find i(vk31) at=3.9u
meas tran i81 find i(vk81) at=3.9u
let r31 = i(vk31)/i31
let r81 = i(vk81)/i81
meas tran knee31 find v(k31) when r31=0.99 cross=1
set knee31_v = $&knee31
meas tran knee81 find v(k81) when r81=0.99 cross=1
set knee81_v = $&knee81
* slope of the z current against v(z1): the capacitive part is constant on the ramp and drops out
let gzv = 1e6*abs(deriv(i(vz1))/deriv(v(z1)))
meas tran gz max gzv from=0.7u to=2.9u
set gz_us = $&gz
* --- beta: output current change over the pair's differential drain current change ---
* The drains are not ports, so each side's mirror gain is read with the pair steered wholly to that
* side (z at vz +- 0.5 V) and ib3 returning half the sink's current: the conducting drain then runs at
* I_T/2 as at balance, and a 1 uA step of ib3 moves it by exactly the change in i(vt3). At balance
* the drains move by equal and opposite amounts, so beta is the mean of the two steered gains.
dc ib3 15u 16u 1u vsig3 -0.5 0.5 1
let dneg = i(vt3)[1] - i(vt3)[0]
let dpos = i(vt3)[3] - i(vt3)[2]
let t = ((i(vxa3)[3] - i(vxa3)[2])/dpos - (i(vxa3)[1] - i(vxa3)[0])/dneg)/2
set beta_a = $&t
let t = ((i(vxb3)[3] - i(vxb3)[2])/dpos - (i(vxb3)[1] - i(vxb3)[0])/dneg)/2
set beta_b = $&t
let t = -((i(vxc3)[3] - i(vxc3)[2])/dpos - (i(vxc3)[1] - i(vxc3)[0])/dneg)/2
set beta_c = $&t
let t = ((i(vxe3)[3] - i(vxe3)[2])/dpos - (i(vxe3)[1] - i(vxe3)[0])/dneg)/4
set beta_e = $&t
let t = -((i(vxf3)[3] - i(vxf3)[2])/dpos - (i(vxf3)[1] - i(vxf3)[0])/dneg)/4
set beta_f = $&t
* a DC sweep leaves its sources at the last values: put them back
alter ib3 dc = 0
alter vsig3 dc = 0
* --- large-signal Gm: 1 MHz sine on z (on vz), amplitude iterated to a 10 uA peak fundamental at xa ---
* Three passes: a fourth moved i1 by under 5e-5 and HD3 by under 0.001 dB at tt and ss_hot.
set a3 = 0.07
set a4 = 0.13
set a5 = 0.035
repeat 3
  alter @vsig3[sin] = [ 0 $a3 1meg ]
  alter @vsig4[sin] = [ 0 $a4 1meg ]
  alter @vsig5[sin] = [ 0 $a5 1meg ]
  tran 2n 3u 1u
  let w = 2*pi*1e6
  let s1 = i(vxa3)*sin(w*time)
  let c1 = i(vxa3)*cos(w*time)
  let s3 = i(vxa3)*sin(3*w*time)
  let c3 = i(vxa3)*cos(3*w*time)
  let s4 = i(vxa4)*sin(w*time)
  let s5 = i(vxa5)*sin(w*time)
  meas tran is1 integ s1 from=2u to=3u
  meas tran ic1 integ c1 from=2u to=3u
  meas tran is3 integ s3 from=2u to=3u
  meas tran ic3 integ c3 from=2u to=3u
  meas tran is4 integ s4 from=2u to=3u
  meas tran is5 integ s5 from=2u to=3u
  meas tran tmin3 min v(t3) from=2u to=3u
  meas tran tmin5 min v(t5) from=2u to=3u
  let i1 = 2e6*sqrt(is1^2 + ic1^2)
  let i3 = 2e6*sqrt(is3^2 + ic3^2)
  let g3 = i1/$a3
  let g4 = 2e6*abs(is4)/$a4
  let g5 = 2e6*abs(is5)/$a5
  let t = 1e6*g3
  set gm_us = $&t
  let t = 1e6*g4
  set gm14_us = $&t
  let t = 1e6*g5
  set gm81_us = $&t
  let t = 20*log10(i3/i1)
  set hd3_dbc = $&t
  let t = 1e6*i1
  set i1_ua = $&t
  let t = 1000*(tmin3 - $knee31_v)
  set tail_margin_mv = $&t
  let t = 1000*(tmin5 - $knee81_v)
  set tail_margin81_mv = $&t
  let t = 10e-6/g3
  set a3 = $&t
  let t = 10e-6/g4
  set a4 = $&t
  let t = 10e-6/g5
  set a5 = $&t
end
echo "alpha_p = $alpha_p"
echo "alpha_n = $alpha_n"
echo "phi_p_deg = $phi_p_deg"
echo "phi_n_deg = $phi_n_deg"
echo "phi_ota_deg = $phi_ota_deg"
echo "loop_phase_deg = $loop_phase_deg"
echo "unshared_phase_deg = $unshared_phase_deg"
echo "phi_ota_b_deg = $phi_ota_b_deg"
echo "phi_ota_c_deg = $phi_ota_c_deg"
echo "phi_ota_e_deg = $phi_ota_e_deg"
echo "phi_ota_f_deg = $phi_ota_f_deg"
echo "beta_a = $beta_a"
echo "beta_b = $beta_b"
echo "beta_c = $beta_c"
echo "beta_e = $beta_e"
echo "beta_f = $beta_f"
echo "gm_us = $gm_us"
echo "gm14_us = $gm14_us"
echo "gm81_us = $gm81_us"
echo "i1_ua = $i1_ua"
echo "hd3_dbc = $hd3_dbc"
echo "gz_us = $gz_us"
echo "zin_p_ohm = $zin_p_ohm"
echo "zin_n_ohm = $zin_n_ohm"
echo "tail31_v = $tail31_v"
echo "tail81_v = $tail81_v"
echo "knee31_v = $knee31_v"
echo "knee81_v = $knee81_v"
echo "tail_margin_mv = $tail_margin_mv"
echo "tail_margin81_mv = $tail_margin81_mv"
echo "idd_ua = $idd_ua"
echo "xoff_a_ua = $xoff_a_ua"
echo "xoff_b_ua = $xoff_b_ua"
echo "xoff_c_ua = $xoff_c_ua"
echo "xoff_e_ua = $xoff_e_ua"
echo "xoff_f_ua = $xoff_f_ua"
echo "zoff_na = $zoff_na"
echo "vp_minus_vcm_mv = $vp_minus_vcm_mv"
echo "vn_minus_vcm_mv = $vn_minus_vcm_mv"
.endc
.end
