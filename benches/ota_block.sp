* lahqo ota block bench: Gm and 5 MHz lag of a 1x output at the 31 uA tail
* ---------------------------------------------------------------------------------------------
* The bias cell supplies vcm, vz and the mirror gates. Outputs are held at vcm by 0 V sources,
* as in the oscillator, where they feed low-impedance inputs.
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

* ---- tail sink, 31 uA ----
it0 vdd g 31u
xk1 m g 0 0 sky130_fd_pr__nfet_01v8 w=24.8 l=2
xk2 g vbnc m 0 sky130_fd_pr__nfet_01v8 w=24.8 l=0.5
xk3 mt g 0 0 sky130_fd_pr__nfet_01v8 w=24.8 l=2
xk4 tail vbnc mt 0 sky130_fd_pr__nfet_01v8 w=24.8 l=0.5

* ---- device under test ----
ein in vz sig 0 1
vsig sig 0 dc 0 ac 1
vxa xa vcm 0
vxb xb vcm 0
vxc xc vcm 0
vxe xe vcm 0
vxf xf vcm 0
xdut in vz tail xa xb xc xe xf vcm vbn vbnc vbp vbpc vdd 0 ota

.control
set num_threads=1
op
ac dec 10 1k 5meg
let ia = i(vxa)
let last = length(ia) - 1
let gm_us = mag(ia[0]) * 1e6
let lag_deg = (phase(ia[0]) - phase(ia[last])) * 180 / pi
print gm_us lag_deg
.endc
.end
