* Bench-only stand-in for cells/bias.sp while the blocks are designed apart. Not product IP:
* it uses ideal current sources into the kit's devices, so its voltages follow the corner the
* way the real bias cell's must. Ports as bias.sp less iref, en, rdy, iamp and idac.
*
* Contract of the bias bus (cells/bias.sp must give the same within 20 mV at tt):
*   vbn   gate of the NMOS unit source, nfet_01v8 W=2 L=2, carrying 2.5 uA
*   vbnc  gate of its wide-swing cascode, nfet_01v8 W=2 L=0.5: holds the unit's V_DS near 0.18 V,
*         so a unit sink keeps its current down to about 0.25 V at its output
*   vbp   gate of the PMOS unit source, pfet_01v8 W=4 L=2, carrying 2.5 uA
*   vbpc  gate of its wide-swing cascode, pfet_01v8 W=4 L=0.5 (compliance up to about vdd - 0.3 V)
*   vcm   vdd/2, buffered: p, n, outputs, detector and comparator inputs
*   vz    z-node and OTA reference level: the gate of a replica of the OTA pair device
*         (nfet_01v8 W=4 L=1) carrying 10 uA with its source held 0.30 V above vss, so the OTA
*         tail node keeps the wide-swing sink's headroom (design review R1); about 1.08 V at tt, 1.13 V at ss_cold
*   vzk   vz + 30 mV, buffered: the node-1 hold level (the start kick)
.subckt stub_bias vcm vz vzk vbn vbnc vbp vbpc vdd vss
ibn vdd vbn 2.5u
xbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
ibnc vdd vbnc 2.5u
xbnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
ibp vbp vss 2.5u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
ibpc vbpc vss 2.5u
xbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2
ecm vcm vss vdd vss 0.5
* replica of the OTA pair device, source at 0.30 V
vrs rs vss 0.30
irz vdd rz 10u
xrz rz rz rs vss sky130_fd_pr__nfet_01v8 w=4 l=1
ez vz vss rz vss 1
bzk vzk vss v=v(rz)+0.03
.ends stub_bias
