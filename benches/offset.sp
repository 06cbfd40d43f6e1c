* lahqo offset bench: DC error currents into the loop nodes
* ---------------------------------------------------------------------------------------------
* Both loop nodes are held at VZ by the bench once the loop is released; the currents that the
* two sources take are the DC errors that the core puts on node 1 and node 2, which the node DC
* servos must cover.
* ---------------------------------------------------------------------------------------------
.param vdd=1.8
.param ten=1u toff=1 ton2=2
.param code=70
.include ../cells/lahqo.sp
.include lib/harness.sp
.include lib/code.sp

* node holds, after the release
vf1 xdut.node1 f1 0
vf2 xdut.node2 f2 0
sw1 f1 xdut.vz ctl 0 swm
sw2 f2 xdut.vz ctl 0 swm
vctl ctl 0 pwl(0 0 3.5u 0 3.6u 1)
.model swm sw vt=0.5 vh=0.1 ron=1 roff=1e12

* the DC servos' integrators held at their preset: with the nodes held, their loops are open
vsa xdut.xsva.vs xdut.vz 0
vsb xdut.xsvb.vs xdut.vz 0

.tran 2n 5u 0 10n
.control
run
meas tran i1 avg i(vf1) from=4.5u to=5u
meas tran i2 avg i(vf2) from=4.5u to=5u
let ios1_ua = i1*1e6
let ios2_ua = i2*1e6
print ios1_ua ios2_ua
.endc
.end
