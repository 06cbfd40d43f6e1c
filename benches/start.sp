* ---------------------------------------------------------------------------------------------
* start.sp: oscillator start from enable at code 128
* ---------------------------------------------------------------------------------------------
* lahqo_ctrl resets its code to 128 and keeps it through the 14 us wait before the search, so
* every part starts at this code once. 36 us lets ss_hot settle (its peaks hold +-1 % only from
* about 23 us).
* Time step at most 4 ns, as the trim bench's runs from enable: 8 ns moved f by 0.8 % and missed
* the spike as the tails close.
.param vdd=1.8
.param ten=1u toff=1 ton2=2
.param code=128
.include ../cells/lahqo.sp
.include lib/harness.sp
.include lib/code.sp
.save i(vio1)
.tran 1n 36u 0 4n
.control
set wr_singlescale
set wr_vecnames
run
wrdata start.txt i(vio1)
.endc
.end
