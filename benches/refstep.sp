* lahqo refstep bench: io1 envelope after a 10 to 11 uA reference step
* ---------------------------------------------------------------------------------------------
* The oscillator runs from enable at the nominal code; the reference steps once io1 has held its
* amplitude for well over 5 us (the worst t90 of the first release was 8.8 us at ss_hot).
* ---------------------------------------------------------------------------------------------
.param vdd=1.8
.param ten=1u toff=1 ton2=2
.param code=70
.include ../cells/lahqo.sp
.include lib/harness.sp
.include lib/code.sp

* reference step, +1 uA with a 1 ns edge
istep vrefs iref pwl(0 0 25u 0 25.001u 1u)

.save i(vio1)
.tran 1n 50u 0 8n
.control
run
set wr_singlescale
set wr_vecnames
wrdata refstep.txt i(vio1)
.endc
.end
