* ---------------------------------------------------------------------------------------------
* reenable.sp: re-enable start against the power-up start
* ---------------------------------------------------------------------------------------------
* Enable at 1 us, disable at 37 us, enable again at 40 us; the second start must match the first
* (design review R5).
* Time step at most 4 ns, as the trim and start benches: at 8 ns the sampled cycle peaks beat
* with the time grid by up to +-1.1 % at ss_hot, and the second start's settled window fell short.
.param vdd=1.8
.param ten=1u toff=37u ton2=40u
.param code=70
* (the nominal 5 MHz code at tt, as in benches/phase.sp)
.include ../cells/lahqo.sp
.include lib/harness.sp
.include lib/code.sp
.save i(vio1)
.tran 1n 76u 0 4n
.control
set wr_singlescale
set wr_vecnames
run
wrdata reenable.txt i(vio1)
.endc
.end
