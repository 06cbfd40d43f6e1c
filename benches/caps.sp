* lahqo caps bench: C1, C2 and their ratio
* ---------------------------------------------------------------------------------------------
* Each capacitor is driven alone with the other at AC ground, so both totals hold the coupling
* between them alike.
* ---------------------------------------------------------------------------------------------
.param vdd=1.8
vc1 c1 0 dc 0 ac 1
vc2 c2 0 dc 0 ac 0
xdut c1 c2 0 caps

.control
ac lin 1 1meg 1meg
let c1f = imag(-i(vc1)) / (2 * pi * 1e6)
alter vc1 acmag=0
alter vc2 acmag=1
ac lin 1 1meg 1meg
let c2f = imag(-i(vc2)) / (2 * pi * 1e6)
let c1_pf = ac1.c1f * 1e12
let c2_pf = c2f * 1e12
let ratio_err_pct = (c2f / ac1.c1f - 1) * 100
print c1_pf c2_pf ratio_err_pct
.endc
.end
