* ---------------------------------------------------------------------------------------------
* bias.sp: bias cell, rdy timing and loads
* ---------------------------------------------------------------------------------------------
.include ../cells/bias.sp
.param vdd=1.8
vs vdd 0 {vdd}

* ---- reference and enable ----
* The reference has its own supply and a 10 MOhm output resistance, set for 10 uA at the pin's
* 0.70 V. Enable comes from a logic output (1 ns edges, 1.5 kOhm): low until 0.5 us, high until
* 8 us, low again.
.param ref_rout=10Meg ref_vpin=0.70
vrefs vrefs 0 {vdd}
iiref vrefs iref {10u - (vdd - ref_vpin) / ref_rout}
rref  vrefs iref {ref_rout}
vens  ens   0 pwl(0 0 0.5u 0 0.501u {vdd} 8u {vdd} 8.001u 0)
ren   ens   en 1.5k

* ---- device under test and its loads ----
.include lib/bias_loads.sp

* VCM: +-5 uA at 5 MHz from 4 to 6 us (the real AC load); DC loads +3 uA (6-7 us) and -3 uA (7-8 us)
icm 0 vcm sin(0 5u 5meg 4u)
icmd 0 vcm pwl(0 0 6u 0 6.01u 3u 7u 3u 7.01u -3u 7.9u -3u 7.91u 0)
* held load: a second cell, en high and rdy held low by the bench, so its followers stay in the
* hold; the DC sweeps after the transient push and pull 15 uA at vzk and at vzh
vs5 vdd5 0 {vdd}
iiref5 0 iref5 dc 10u
xl iref5 vdd5 rdy5 vcm5 vz5 vzh5 vzk5 vbn5 vbnc5 vbp5 vbpc5 iamp5 idac5 vdd5 0 bias
vrdy5 rdy5 0 0
viamp5 iamp5 0 {vdd-1.1}
vidac5 idac5 0 {vdd-1.2}
ildk 0 vzk5 dc 0
ildh 0 vzh5 dc 0
.control
set num_threads=1
save xb.vzi xb.vr vzh rel vcm vz vzk vbn vbnc vbp vbpc en rdy node1 node2 vs#branch vun#branch vup#branch vmia#branch vidac#branch vzk5 vzh5
tran 2n 10u 0 2n
meas tran vcm_v avg v(vcm) from=3.5u to=4u
meas tran vzi_v avg v(xb.vzi) from=3.5u to=4u
meas tran vr_v avg v(xb.vr) from=3.5u to=4u
meas tran vz_v avg v(vz) from=3.5u to=4u
meas tran vzk_v avg v(vzk) from=3.5u to=4u
meas tran vbn_v avg v(vbn) from=3.5u to=4u
meas tran vbnc_v avg v(vbnc) from=3.5u to=4u
meas tran vbp_v avg v(vbp) from=3.5u to=4u
meas tran vbpc_v avg v(vbpc) from=3.5u to=4u
meas tran iun avg i(vun) from=3.5u to=4u
meas tran iup avg i(vup) from=3.5u to=4u
meas tran iam avg i(vmia) from=3.5u to=4u
meas tran ida avg i(vidac) from=3.5u to=4u
meas tran idd avg i(vs) from=3.5u to=4u
meas tran ioff avg i(vs) from=9.5u to=10u
meas tran t_en when v(en)=0.9 rise=1
meas tran t_r when v(rdy)=0.9 rise=1
meas tran t_rf when v(rdy)=0.9 fall=1
meas tran t_ef when v(en)=0.9 fall=1
meas tran vz_r find v(vz) when v(rdy)=0.17 rise=1
meas tran vzk_r find v(vzk) when v(rdy)=0.17 rise=1
meas tran n1_r find v(node1) when v(rdy)=0.17 rise=1
meas tran n2_r find v(node2) when v(rdy)=0.17 rise=1
meas tran vcm_r find v(vcm) when v(rdy)=0.17 rise=1
meas tran vcm_max max v(vcm) from=5u to=6u
meas tran t_l when v(rel)=0.9 rise=1
meas tran vz_l find v(vz) when v(rel)=0.9 rise=1
let t_l2 = t_l + 0.5u
meas tran vz_relmax max v(vz) from=$&t_l to=$&t_l2
meas tran vz_relmin min v(vz) from=$&t_l to=$&t_l2
meas tran vcm_min min v(vcm) from=5u to=6u
meas tran vcm_p avg v(vcm) from=6.8u to=7u
meas tran vcm_m avg v(vcm) from=7.7u to=7.9u
echo "vcm_v = $&vcm_v"
echo "vz_v = $&vz_v"
echo "vzk_v = $&vzk_v"
let a = 1000*(vzk_v - vz_v)
echo "vzk_minus_vz_mv = $&a"
echo "vbn_v = $&vbn_v"
* follower offsets, the part of each rdy window that mismatch takes
let a = 1000*(vz_v - vzi_v)
echo "vz_offset_mv = $&a"
let a = 1000*(vzk_v - vzi_v)
echo "vzk_offset_mv = $&a"
let a = 1000*(vcm_v - vr_v)
echo "vcm_offset_mv = $&a"
echo "vbnc_v = $&vbnc_v"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
let a = -1e6*iun
echo "iunit_n_ua = $&a"
let a = 1e6*iup
echo "iunit_p_ua = $&a"
let a = 1e6*iam
echo "iamp_ua = $&a"
let a = -1e6*ida
echo "idac_ua = $&a"
* A run in which rdy never rises fails: t_r is then a failed measure that later lines use.
* The *_at_rdy figures are taken as rdy starts to rise (0.17 V), before the release's own steps
* (hold-gate charge, the end of node 2's load), which vz_release_* reports.
let a = 1e6*(t_r - t_en)
echo "t_rdy_us = $&a"
let a = 1e9*(t_rf - t_ef)
echo "t_rdy_fall_ns = $&a"
let a = 1000*(vz_r - vz_v)
echo "vz_at_rdy_mv = $&a"
let a = 1000*(vzk_r - vzk_v)
echo "vzk_at_rdy_mv = $&a"
let a = 1000*(n2_r - vz_v)
echo "node2_at_rdy_mv = $&a"
let a = 1000*(n1_r - vzk_v)
echo "node1_at_rdy_mv = $&a"
let a = 1000*(vcm_r - vcm_v)
echo "vcm_at_rdy_mv = $&a"
* vz at rel against its settled level
let a = 1000*(vz_l - vz_v)
echo "vz_at_rel_mv = $&a"
* vz over 0.5 us after rel (the held node 2 stops drawing ~4 uA from the vz buffer)
let a = 1000*(vz_relmax - vz_v)
echo "vz_release_max_mv = $&a"
let a = 1000*(vz_relmin - vz_v)
echo "vz_release_min_mv = $&a"
let a = -1e6*idd
echo "idd_ua = $&a"
let a = -1e6*ioff
echo "ioff_ua = $&a"
let a = 500*(vcm_max - vcm_min)
echo "vcm_ripple_mv = $&a"
let a = 1000*(vcm_p - vcm_m)
echo "vcm_load_shift_mv = $&a"
* held load shift, the larger of the two signs
dc ildk -15u 15u 15u
let a = 1000*vecmax(abs(v(vzk5) - v(vzk5)[1]))
echo "vzk_load_mv = $&a"
dc ildh -15u 15u 15u
let a = 1000*vecmax(abs(v(vzh5) - v(vzh5)[1]))
echo "vzh_load_mv = $&a"
.endc
.end
