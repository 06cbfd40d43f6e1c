* lahqo cdu block bench: current gain from p to z at 1 kHz
* ---------------------------------------------------------------------------------------------
* The bias cell supplies vcm, vz and the mirror gates. z is held at vz by a 0 V source, so its
* current is the output, and n is left at its own operating point.
* ---------------------------------------------------------------------------------------------
.param vdd=1.8
.include ../cells/bias.sp

vs vdd 0 {vdd}

* ---- bias ----
vrefb vrefb 0 {vdd}
irefb vrefb irefb 10u
venb enb 0 {vdd}
xb irefb enb rdyb vcm vz vzh vzk vbn vbnc vbp vbpc iampb idacb vdd 0 bias
viampb iampb 0 {vdd-1.1}
vidacb idacb 0 {vdd-1.1}

* ---- device under test ----
ip 0 p dc 0 ac 1
vz z vz 0
xdut p n z vcm vbn vbnc vbp vbpc vdd 0 cdu

.control
set num_threads=1
op
ac dec 10 1k 5meg
let iz = i(vz)
let alpha = mag(iz[0])
print alpha
.endc
.end
