* ----------------------------------------------------------------------------
* bias_loads.sp  bias cell xb with the IP's loads on its outputs
* ----------------------------------------------------------------------------
xb iref en rdy vcm vz vzh vzk vbn vbnc vbp vbpc iamp idac vdd 0 bias
* bus loads of the IP: gate area summed from cells/cdu.sp, ota.sp (cdta x3), dac.sp, ampl.sp, zcd.sp
* at 8.5 fF/um2: vbn 257 um2, vbnc 342, vbp 1076, vbpc 154, vz 48 (OTA ref gates), vcm 40
cbn vbn 0 2.19p
cbnc vbnc 0 2.91p
cbp vbp 0 9.15p
cbpc vbpc 0 1.31p
cz vz 0 0.41p
ccm vcm 0 0.34p
* the holds of cells/lahqo.sp onto node 1 and node 2, 4.6 pF each (C1, C2 and the z-node devices),
* with its own rdy inverter and rel delay (from its own supply). The holds carry only offsets until
* rdy closes the tails; between rdy and rel CDU3 draws gm2 x kick, about 2 uA, out of node 2.
vs4 vdd4 0 {vdd}
xin rdyb rdy 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xip rdyb rdy vdd4 vdd4 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* two L = 10 um in series: the kit's W = 0.42 L = 20 um bin has a negative Pclm at ss
xdu dly rdyb dum vdd4 sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdv dum rdyb vdd4 vdd4 sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdd dly rdyb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdc 0 dly 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xr1n relb dly 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xr1p relb dly vdd4 vdd4 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xr2n rel relb 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xr2p rel relb vdd4 vdd4 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xh1n node1 relb vzk 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh1p node1 rel vzk vdd4 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh2n node2 relb vzh 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh2p node2 rel vzh vdd4 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cn1 node1 0 4.6p
cn2 node2 0 4.6p
bn2 node2 0 i = 2u*(v(rdy)/{vdd})*(1 - v(rel)/{vdd})
* iamp into a PMOS diode near vdd - 1.1 V, idac into the DAC's PMOS diode near vdd - 1.2 V
viamp viam 0 {vdd-1.1}
vmia viam iamp 0
vidac idac 0 {vdd-1.2}
* kit unit sources on the bus: NMOS sink to 0.6 V, PMOS source to vdd - 0.6 V
xun1 un1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xun2 un2 vbnc un1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
vun un2 0 0.6
* (the PMOS test unit has its own supply, so idd_ua is the cell's alone)
vs2 vdd2 0 {vdd}
xup1 up1 vbp vdd2 vdd2 sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup2 up2 vbpc up1 vdd2 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vup up2 0 {vdd-0.6}
