* ----------------------------------------------------------------------------
* harness.sp  supplies, reference, enable and output loads around xdut
* ----------------------------------------------------------------------------
* The including deck sets ten, toff and ton2 (enable, disable, second enable; later than the run
* where unused) and drives d0..d7 and osc_en (lib/code.sp or the trim search). vio1..vio4 read the
* outputs (positive leaving the IP). i(vdd) is the analog supply alone, because the reference comes
* from vref and the logic is not on vdd.

vdd   vdd   0 {vdd}

* Bench reference, 10 uA into the pin from a source of 10 MOhm output resistance. The ideal part
* is set for 10 uA at the pin's 0.70 V (tt), so the pin level moves the current by 0.1 uA a volt.
.param ref_rout=10Meg ref_vpin=0.70
vref  vrefs 0 {vdd}
iref  vrefs iref {10u - (vdd - ref_vpin) / ref_rout}
rref  vrefs iref {ref_rout}

* Enable from a logic output: 1 ns edges through the driver's 1.5 kOhm
ven   ens   0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {toff} {vdd} {toff+1n} 0 {ton2} 0 {ton2+1n} {vdd})
ren   ens   en 1.5k

xdut vdd 0 iref en d0 d1 d2 d3 d4 d5 d6 d7 io1 io2 io3 io4 osc vcm osc_en lahqo

* Driver input model, 500 Ohm to vdd/2 in parallel with 1 pF on each output
vhalf half  0 {vdd/2}
vio1  io1   l1 0
rl1   l1    half 500
cl1   l1    half 1p
vio2  io2   l2 0
rl2   l2    half 500
cl2   l2    half 1p
vio3  io3   l3 0
rl3   l3    half 500
cl3   l3    half 1p
vio4  io4   l4 0
rl4   l4    half 500
cl4   l4    half 1p

* Search logic input on osc, a few gates
cosc  osc   0 5f
