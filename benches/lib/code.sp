* ----------------------------------------------------------------------------
* code.sp  code pins d0..d7 held at the parameter code
* ----------------------------------------------------------------------------
* Each pin is driven from a logic output through its 1.5 kOhm (d0 the LSB).
vd0 d0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
vd1 d1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 d4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 d5s 0 {vdd*(floor(code/32)-2*floor(code/64))}
vd6 d6s 0 {vdd*(floor(code/64)-2*floor(code/128))}
vd7 d7s 0 {vdd*(floor(code/128)-2*floor(code/256))}
rd0 d0s d0 1.5k
rd1 d1s d1 1.5k
rd2 d2s d2 1.5k
rd3 d3s d3 1.5k
rd4 d4s d4 1.5k
rd5 d5s d5 1.5k
rd6 d6s d6 1.5k
rd7 d7s d7 1.5k

* Comparator off: the code is held and no search runs
vosce osc_ens 0 0
rosce osc_ens osc_en 1.5k
