* --------------------------------------------------------------------------------------------
* lahqo.sp: oscillator top
* --------------------------------------------------------------------------------------------
* Start sequence: until rdy, node 1 is held at vzk (VZ + 6 to 15 mV, the kick), node 2 at vzh and
* the three tails are open; rel frees the nodes and the amplitude loop about 0.5 us after rdy.
* Tails closed while the nodes were held made vz latch at 1.67 V, and tails closed at the release
* kicked io1 to 17 uA and a 12 % overshoot (doc/failures.md).

.include core.sp
.include bias.sp
.include dac.sp
.include ampl.sp
.include zcd.sp
.include servo.sp

* ---- blocks ----
.subckt lahqo vdd vss iref en d0 d1 d2 d3 d4 d5 d6 d7 io1 io2 io3 io4 osc vcm osc_en
xbias iref en rdy vcm vz vzh vzk vbn vbnc vbp vbpc iamp idac vdd vss bias
xdac d0 d1 d2 d3 d4 d5 d6 d7 it2 it3 ita idac vbn vbnc vbp vbpc vdd vss dac
xampl pk_p pk_n ita it1 iamp en rel vcm vbn vbnc vbp vbpc vdd vss ampl
xzcd zin osc en osc_en vcm vbn vbnc vbp vbpc vdd vss zcd
xcore node1 node2 tail1 tail2 tail3 io1 io2 io3 io4 zin pk_p pk_n sv1 sv3 vz vcm vbn vbnc vbp vbpc vdd vss core

* ---- start sequence ----
* rdyb for the holds: a small inverter (it drives two 4 um gates).
xin rdyb rdy vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xip rdyb rdy vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* Tail switches, closed by rdy: W = 20 um at minimum L drops about 3 mV at the code-255 tail
* (81 uA, V_GS about 1.4 V at ss_cold), against the tail's 50 mV headroom margin (R1). Their gate
* rdyt rises slowly (a weak W = 0.42 L = 20 um pull-up on the switch gates and the 0.34 pF gate
* capacitor xtc), so the tails ramp in. The open tail nodes float near 0.8 V and the sinks' outputs
* near 0 V, so a switch passes the whole tail within about 0.2 V of its gate, which takes about
* 180 ns at ss_hot (40 ns without xtc). A faster ramp put spikes of up to 30 uA on io1 and io2
* before the release, which set t90 by themselves. rdyt stands at 1.17 to 1.35 V at rel over the
* corners (scratch runs of the reenable deck), and falls at once with rdy.
* (two L = 10 um in series: the kit's W = 0.42 L = 20 um bin has a negative Pclm at ss)
xtu rdyt rdyb tum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtv tum rdyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtd rdyt rdyb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xt1 tail1 rdyt it1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt2 tail2 rdyt it2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xt3 tail3 rdyt it3 vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* rel: rdy delayed by about 0.5 us, self-timed: a weak pull-up (W = 0.42 L = 20 um, about 1.3 uA)
* charges an nfet gate capacitor (W = L = 10 um, about 0.85 pF) to the next inverter's threshold;
* the pull-down resets it at once when rdy falls. Two inverters square the slow ramp.
* (two L = 10 um in series, as xtu)
xdu dly rdyb dum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdv dum rdyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdd dly rdyb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdc vss dly vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr1n relb dly vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xr1p relb dly vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xr2n rel relb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xr2p rel relb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* acq: rel and not rel delayed by about 2 us, the servos' acquisition window. The same weak
* pull-up as the rel delay charges four times its capacitor; a NOR of relb and the squared ramp.
xau lag relb lum vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xav lum relb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xad lag relb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xac vss lag vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=4 mult=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xl1n lagb lag vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xl1p lagb lag vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xl2n late lagb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xl2p late lagb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnra acq relb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnrb acq late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnrp nrm relb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xnrq acq late nrm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ---- loop node holds ----
* Transmission gates, both halves needed since the nodes sit near 1.1 V, where neither
* device alone is strongly on. W = 2 + 4 um: a few kOhm at tt, which also isolates the vz and vzk
* followers from the 4.6 pF loop capacitors (with W = 4 + 16 um the vzk follower oscillated in
* some mismatch samples and rdy never rose: doc/failures.md). The holds carry only offsets while
* the tails are open, and a few uA in the 0.5 us between rdy and rel. Minimum L keeps the channel
* charge (under 1 fC) small against the kick (6 mV x 4.6 pF = 28 fC at the least).
* Node 2's hold carries the kick: once the tails ramp in, OTA2 turns node 1's kick into a few uA
* that CDU3 puts on node 2. At ss_cold, where both halves are near threshold, W = 2 + 4 um
* let node 2 sag 250 mV below vzh and it was still 70 mV low at rel: a 26 uA spike on io1 at the
* release (doc/failures.md). W = 6 + 12 um holds it within 20 mV of vzh at the release.
xh1n node1 relb vzk vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh1p node1 rel vzk vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh2n node2 relb vzh vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xh2p node2 rel vzh vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* ---- node DC servos ----
* Node 2's (sensing v2, into node 1 through CDU1's n) runs near w0/200 and costs
* no quadrature; its +-12.5 uA covers the largest node-1 error of the offset bench's 40 samples
* (11.4 uA). Node 1's (sensing v1, into node 2 through CDU3's n) runs near w0/600, where its
* quadrature cost is about 0.1 deg, with +-7.5 uA against 5.9 uA at most. At ltail = 20 and
* wcap = 58 it crossed at w0/1000 and the node DC still moved at the end of the phase bench's
* record: 1 of 10 mismatch samples settled there, 4 of the same 10 at ltail = 12 and wcap = 40.
xsva node2 vz sv1 rel relb acq vz vbn vdd vss servo ltail=12 wcap=32 ntail=5
xsvb vz node1 sv3 rel relb acq vz vbn vdd vss servo ltail=12 wcap=40 ntail=3

* ---- start state ----
* Placed last, so that every device above keeps its mismatch draw and the mismatch runs compare
* the same samples as before.
* rdyt's ramp capacitor
xtc vss rdyt vss vss sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 40 um2 of gate, 0.34 pF once rdyt is past threshold
* vz, vzh and vzk to vss while en is low, as the bias cell does with vcm, so that a re-enable starts
* from the power-up state. Left charged through a 3 us disable, vz's 41 pF came up 35 to 47 mV
* above vzi at the next rdy, node 2 was held that far off vz as the tails closed, and the second
* start differed from the first (reenable bench).
xen1 enl en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ inverter, minimum: drives three 1 um gates
xen2 enl en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  $ inverter, minimum
xzpd vz enl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 41 pF in about 0.1 us
xhpd vzh enl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ vzh, and node 2 through its hold
xkpd vzk enl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ vzk, and node 1 through its hold

* ---- wire loads ----
* Between the blocks, until the top is drawn: route length estimates at 0.1 fF/um
* (met1 0.14 um wide: 25.8 aF/um2 and 40.6 aF/um of fringe to substrate, Magic's sky130A rules,
* plus a margin for neighbours), on a floorplan of about 300 x 250 um with the bias cell on one side.
*  net                  length  load
cw_vbn   vbn   vss 60f  $ 600 um, bus to every block
cw_vbnc  vbnc  vss 60f  $ 600 um
cw_vbp   vbp   vss 60f  $ 600 um
cw_vbpc  vbpc  vss 60f  $ 600 um
cw_vcm   vcm   vss 60f  $ 600 um
cw_vz    vz    vss 30f  $ 300 um, OTA references, servos, holds
cw_vzh   vzh   vss 15f  $ 150 um
cw_vzk   vzk   vss 15f  $ 150 um
cw_iamp  iamp  vss 20f  $ 200 um
cw_idac  idac  vss 20f  $ 200 um
cw_rdy   rdy   vss 20f  $ 200 um
cw_rdyb  rdyb  vss 20f  $ 200 um
cw_rdyt  rdyt  vss 20f  $ 200 um
cw_rel   rel   vss 20f  $ 200 um
cw_relb  relb  vss 20f  $ 200 um
cw_acq   acq   vss 20f  $ 200 um, to both servos
cw_it1   it1   vss 15f  $ 150 um, tail sinks to the switches
cw_it2   it2   vss 15f  $ 150 um
cw_it3   it3   vss 15f  $ 150 um
cw_ita   ita   vss 15f  $ 150 um
cw_t1    tail1 vss 10f  $ 100 um, switches to the core
cw_t2    tail2 vss 10f  $ 100 um
cw_t3    tail3 vss 10f  $ 100 um
cw_pkp   pk_p  vss 20f  $ 200 um, core to the detector
cw_pkn   pk_n  vss 20f  $ 200 um
cw_zin   zin   vss 15f  $ 150 um, core to the comparator
cw_sv1   sv1   vss 10f  $ 100 um, servos to the core
cw_sv3   sv3   vss 10f  $ 100 um
cw_io1   io1   vss 20f  $ 200 um, core to the pins
cw_io2   io2   vss 20f  $ 200 um
cw_io3   io3   vss 20f  $ 200 um
cw_io4   io4   vss 20f  $ 200 um
cw_osc   osc   vss 20f  $ 200 um
cw_osce  osc_en vss 20f $ 200 um
cw_en    en    vss 20f  $ 200 um
.ends lahqo
