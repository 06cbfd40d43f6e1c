* lahqo ramp bench: start with en tied high while vdd ramps from 0 in 10 us
* ---------------------------------------------------------------------------------------------
* The reference current and the driver's mid level ramp with the supply; en and the code pins
* are tied to the ramping supply or to ground through a logic output's resistance.
* ---------------------------------------------------------------------------------------------
.param vdd=1.8

* supply and reference
vdd vdd 0 pwl(0 0 10u {vdd})
vref vrefs 0 {vdd}
iref vrefs iref pwl(0 0 10u 10u)
xdut vdd 0 iref en d0 d1 d2 d3 d4 d5 d6 d7 io1 io2 io3 io4 osc vcm osc_en lahqo

* enable, the comparator off and code 70 (d1, d2, d6 high)
ren en vdd 1k
rosce osc_en 0 1k
rd0 d0 0 1k
rd1 d1 vdd 1k
rd2 d2 vdd 1k
rd3 d3 0 1k
rd4 d4 0 1k
rd5 d5 0 1k
rd6 d6 vdd 1k
rd7 d7 0 1k

* driver input model, 500 Ohm to vdd/2 in parallel with 1 pF
vhalf half 0 pwl(0 0 10u {vdd/2})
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
cosc osc 0 5f

.include ../cells/lahqo.sp
.save i(vio1)
.tran 1n 40u 0 8n
.control
run
set wr_singlescale
set wr_vecnames
wrdata ramp.txt i(vio1)
.endc
.end
