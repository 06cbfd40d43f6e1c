* lahqo range bench: the tuning range's end codes, each from enable (the range_low and range_high rows)
* Two runs: code 0, then code 255, each 48 us from an enable at 1 us (36 us left code 255 at ss_hot
* still settling); tools/wave.py (the post)
* takes the frequency from each settled window and prints f_code0_mhz and f_code255_mhz.
* Time step at most 4 ns: against 2 ns it moved f by 0.09 % at tt.
.param vdd=1.8
.param ten=1u toff=1 ton2=2
.param code=0
.include ../cells/lahqo.sp
.include lib/harness.sp
.include lib/code.sp
.save i(vio1)
.tran 1n 48u 0 4n
.control
set wr_singlescale
set wr_vecnames
run
wrdata code0.txt i(vio1)
alterparam code=255
reset
run
wrdata code255.txt i(vio1)
.endc
.end
