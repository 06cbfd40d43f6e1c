* lahqo top: four-phase current-mode quadrature oscillator, ports as in the architecture,
* section 3. io1..io4 leave the cell at 0/90/180/270 degrees (io1 lags io2 by 90), 20 uA peak.
* iref: 10 uA from the bench into the pin. en: high enables. d0..d7: tail code (d0 the LSB).
* osc: comparator output for the trim search. vcm: the mid-rail level, brought out for the load.
* Until rdy (bias self-timed, design review R5) node 1 is held at vzk = VZ + 30 mV (the start kick)
* and node 2 at VZ; rdy releases both nodes and the amplitude loop's integrator together.
.include core.sp
.include bias.sp
.include dac.sp
.include ampl.sp
.include zcd.sp
.subckt lahqo vdd vss iref en d0 d1 d2 d3 d4 d5 d6 d7 io1 io2 io3 io4 osc vcm
xbias iref en rdy vcm vz vzk vbn vbnc vbp vbpc iamp idac vdd vss bias
xdac d0 d1 d2 d3 d4 d5 d6 d7 tail2 tail3 ita idac vbn vbnc vbp vbpc vdd vss dac
xampl pk_p pk_n ita tail1 iamp en rdy vcm vbn vbnc vbp vbpc vdd vss ampl
xzcd zin osc en vcm vbn vbnc vbp vbpc vdd vss zcd
xcore node1 node2 tail1 tail2 tail3 io1 io2 io3 io4 zin pk_p pk_n vz vcm vbn vbnc vbp vbpc vdd vss core
* rdyb for the holds: a minimum inverter (it drives four small gates).
xin rdyb rdy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xip rdyb rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* Holds: transmission gates, both halves needed since the nodes sit near 1.1 V, where neither
* device alone is strongly on at ss_cold. W sets an on-resistance of a few kOhm, so a few uA of
* start-up imbalance moves a held node by only millivolts; minimum L keeps the channel charge
* (under 1 fC) negligible against the kick (30 mV x 4.6 pF = 138 fC).
xh1n node1 rdyb vzk vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh1p node1 rdy vzk vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh2n node2 rdyb vz vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh2p node2 rdy vz vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends lahqo
