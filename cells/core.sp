* --------------------------------------------------------------------------------------------
* core.sp: three CDTAs and the loop capacitors
* --------------------------------------------------------------------------------------------
* Node 2 is fed through CDU3's p input, not its n input, because the p to z path has no mirror
* (about 1.0 deg of lag at 5 MHz against 1.6 deg) and CDU3 sits in the unshared io1 path. Spare
* outputs go to vcm in pairs whose currents cancel (CDTA1 xe with xf, CDTA1 xc with CDTA2 xb), so
* the vcm buffer carries only (gm2 - gm1) v1. The node DC servos inject through the n inputs of
* CDTA1 and CDTA3, which carry no signal.
.include cdta.sp
.include caps.sp

* ---- loop ----
.subckt core node1 node2 tail1 tail2 tail3 io1 io2 io3 io4 zin pk_p pk_n sv1 sv3 vz vcm vbn vbnc vbp vbpc vdd vss
*     p   n     z     xa xb  xc  xe  xf  tail
x1   p1  sv1   node1 p2 zin vcm vcm vcm tail1 vz vcm vbn vbnc vbp vbpc vdd vss cdta
x2   p2  n2    node1 n2 vcm p3  io2 io4 tail2 vz vcm vbn vbnc vbp vbpc vdd vss cdta
x3   p3  sv3   node2 p1 pk_p pk_n io3 io1 tail3 vz vcm vbn vbnc vbp vbpc vdd vss cdta
xc   node1 node2 vss caps

* ---- wire loads ----
* wire loads of the core's own level (the capacitor array to the three CDTAs), 0.1 fF/um
cw_n1 node1 vss 10f  $ 100 um
cw_n2 node2 vss 10f  $ 100 um
cw_p1 p1    vss 8f   $ 80 um, CDTA3 xa to CDTA1 p
cw_p2 p2    vss 8f   $ 80 um
cw_p3 p3    vss 8f   $ 80 um
cw_n2i n2   vss 8f   $ 80 um
.ends core
