* lahqo bench harness: supplies, bench reference, enable and the excitation driver's input model
* on io1..io4, around the top cell xdut. The including deck sets ten (enable), toff and ton2 (a
* disable and a second enable; later than the run where unused) and gives the code pins d0..d7
* (lib/code.sp, or the trim search). Ammeters vio1..vio4 read the output currents (positive =
* leaving the IP); i(vdd) is the analog supply alone: the reference current comes from vref and
* the logic is not on vdd.
vdd vdd 0 {vdd}
vref vrefs 0 {vdd}
iref vrefs iref 10u
ven en 0 pwl(0 0 {ten} 0 {ten+1n} {vdd} {toff} {vdd} {toff+1n} 0 {ton2} 0 {ton2+1n} {vdd})
xdut vdd 0 iref en d0 d1 d2 d3 d4 d5 d6 d7 io1 io2 io3 io4 osc vcm lahqo
* Driver input model: 500 Ohm to vdd/2 in parallel with 1 pF, on each output.
vhalf half 0 {vdd/2}
vio1 io1 l1 0
rl1 l1 half 500
cl1 l1 half 1p
vio2 io2 l2 0
rl2 l2 half 500
cl2 l2 half 1p
vio3 io3 l3 0
rl3 l3 half 500
cl3 l3 half 1p
vio4 io4 l4 0
rl4 l4 half 500
cl4 l4 half 1p
* The comparator output drives the logic's input: a few gates' worth of load.
cosc osc 0 5f
