* lahqo recover bench: return from the large state
* ---------------------------------------------------------------------------------------------
* The amplitude loop's integrator is forced to the top of its range (delta = +10 %)
* from 5 us, after the nodes are released, until 15 us, so io1 grows to whatever limits it first;
* then the loop is let go.
* ---------------------------------------------------------------------------------------------
.param vdd=1.8
.param ten=1u toff=1 ton2=2
.param code=70
.include ../cells/lahqo.sp
.include lib/harness.sp
.include lib/code.sp

* forced integrator from 5 us (after the release at every corner) to 15 us
vforce force 0 0.4
sforce xdut.xampl.vint force ctl 0 swforce
vctl ctl 0 pwl(0 0 5u 0 5.001u 1 15u 1 15.001u 0)
.model swforce sw vt=0.5 vh=0.1 ron=100 roff=1e12

.save i(vio1)
.tran 1n 42u 0 8n
.control
run
set wr_singlescale
set wr_vecnames
wrdata recover.txt i(vio1)
.endc
.end
