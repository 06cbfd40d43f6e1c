* lahqo phase bench: io1-io2 quadrature error from enable at the nominal 5 MHz code (the phase_mismatch row)
* It sets no seed: the sign-off's samples draw the mismatch, one sample a run. The post
* (tools/wave.py) prints phase_err_deg and amp_ua from the settled window.
* The nominal 5 MHz code at tt, 70: the trim bench's search at tt chose it (signoff sim ... trim
* --corner tt, first release: search_code = 70, 5.012 MHz).
* Time step at most 8 ns (25 points a cycle): against 2 ns it moved the quadrature error by
* 0.005 deg and the amplitude by 0.4 % at tt (both channels share the steps).
.param vdd=1.8
.param ten=1u toff=1 ton2=2
.param code=70
.include ../cells/lahqo.sp
.include lib/harness.sp
.include lib/code.sp
.save i(vio1) i(vio2) i(vio3) i(vio4) v(xdut.node1) v(xdut.node2) v(xdut.vz)
.tran 1n 36u 0 8n
.control
set wr_singlescale
set wr_vecnames
run
let v1dc = v(xdut.node1) - v(xdut.vz)
let v2dc = v(xdut.node2) - v(xdut.vz)
wrdata phase.txt i(vio1) i(vio2) i(vio3) i(vio4) v1dc v2dc
.endc
.end
