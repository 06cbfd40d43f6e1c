* lahqo core: the three CDTAs and the two capacitors wired as in the architecture, section 1
* (Loop and equations); the block that the second release draws. Node 1 (C1) joins z1 and z2;
* node 2 (C2) is z3. "+" outputs (xa, xb, xe) leave the cell when their z node is above VZ.
*   CDTA3 xa -> p1    ip1 = gm3 v2          CDTA1 xa -> p2    ip2 = gm1 v1 (negative resistance)
*   CDTA2 xa -> n2    in2 = gm2 v1          CDTA2 xc -> p3    ip3 = -gm2 v1 (node 2 integrates)
* so s C1 v1 = gm3 v2 + (gm1 - gm2) v1 and s C2 v2 = -gm2 v1. Node 2 is fed through CDU3's p
* input, not n3 as in the plan's table: the p -> z path has no mirror (about 1.0 deg of lag at
* 5 MHz against 1.6 deg for n -> z, benches/cdta.sp at tt), and CDU3 is in the unshared io1
* path that sets the quadrature error.
* Outputs: io2 = +2 gm2 v1 (CDTA2 xe), io4 = -2 gm2 v1 (CDTA2 xf), io1 = -2 gm3 v2 (CDTA3 xf),
* io3 = +2 gm3 v2 (CDTA3 xe): io1 lags io2 by 90 degrees.
* Detector: CDTA3 xb (+1x) and xc (-1x) to pk_p, pk_n. Comparator: CDTA1 xb (+1x) to zin.
* Spare outputs go to vcm in pairs whose currents cancel: CDTA1 xe with xf, and CDTA1 xc
* (-gm1 v1) with CDTA2 xb (+gm2 v1), so the vcm buffer carries only (gm2 - gm1) v1.
* CDTA1's n and CDTA3's n carry no signal: the node DC servos inject through them (sv1, sv3).
.include cdta.sp
.include caps.sp
.subckt core node1 node2 tail1 tail2 tail3 io1 io2 io3 io4 zin pk_p pk_n sv1 sv3 vz vcm vbn vbnc vbp vbpc vdd vss
*     p   n     z     xa xb  xc  xe  xf  tail
x1   p1  sv1   node1 p2 zin vcm vcm vcm tail1 vz vcm vbn vbnc vbp vbpc vdd vss cdta
x2   p2  n2    node1 n2 vcm p3  io2 io4 tail2 vz vcm vbn vbnc vbp vbpc vdd vss cdta
x3   p3  sv3   node2 p1 pk_p pk_n io3 io1 tail3 vz vcm vbn vbnc vbp vbpc vdd vss cdta
xc   node1 node2 vss caps
* wire loads of the core's own level (the capacitor array to the three CDTAs), 0.1 fF/um
cw_n1 node1 vss 10f  $ 100 um
cw_n2 node2 vss 10f  $ 100 um
cw_p1 p1    vss 8f   $ 80 um, CDTA3 xa to CDTA1 p
cw_p2 p2    vss 8f   $ 80 um
cw_p3 p3    vss 8f   $ 80 um
cw_n2i n2   vss 8f   $ 80 um
.ends core
