* ---------------------------------------------------------------------------------------------
* dac.sp: DAC copies, steps, compliance and settling
* ---------------------------------------------------------------------------------------------
.include ../cells/bias.sp
.include ../cells/dac.sp
.param vdd=1.8

* ---- supplies and bias ----
* The DAC alone on vs, so idd is its own
vs    vdd   0 {vdd}
vsb   vddb  0 {vdd}
iiref 0     iref dc 10u
ven   en    0 {vdd}
xb iref en rdy vcm vz vzh vzk vbn vbnc vbp vbpc iamp idac vddb 0 bias
viamp iamp  0 {vdd-1.1}

* ---- code bits, d0 the LSB ----
* Each bit comes from a logic output (1.5 kOhm). The transient steps 128 to 64 at 1 us.
vd0   b0    0 dc 0
vd1   b1    0 dc 0
vd2   b2    0 dc 0
vd3   b3    0 dc 0
vd4   b4    0 dc 0
vd5   b5    0 dc 0
vd6   b6    0 dc 0 pwl(0 0 1u 0 1.002u {vdd})
vd7   b7    0 dc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rd0   b0    d0 1.5k
rd1   b1    d1 1.5k
rd2   b2    d2 1.5k
rd3   b3    d3 1.5k
rd4   b4    d4 1.5k
rd5   b5    d5 1.5k
rd6   b6    d6 1.5k
rd7   b7    d7 1.5k
xd d0 d1 d2 d3 d4 d5 d6 d7 it2 it3 ita idac vbn vbnc vbp vbpc vdd 0 dac

* ---- loads ----
* it2 and it3 at the OTA tail level, ita at the amplitude loop's PMOS diode
vt2   it2   0 dc 0.3
vt3   it3   0 dc 0.3
vta   ita   0 dc {vdd-1.1}

.control
set num_threads=1
let vddv = @vs[dc]
let ihi = 0
let ilo = 0
* ---- operating points over the codes ----
compose codes values 0 1 15 16 31 32 63 64 65 127 128 129 255
let n = length(codes)
let i2 = vector(n)
let i3 = vector(n)
let ia = vector(n)
let idd = vector(n)
let j = 0
while j < n
  let c = codes[j]
  let k = 0
  while k < 8
    let bit = floor(c/2^k) - 2*floor(c/2^(k+1))
    let vb = bit*vddv
    set vbs = "$&vb"
    set kk = "$&k"
    alter vd$kk dc = $vbs
    let k = k + 1
  end
  op
  let const.i2[j] = -i(vt2)
  let const.i3[j] = -i(vt3)
  let const.ia[j] = -i(vta)
  let const.idd[j] = -i(vs)
  setplot const
  let j = j + 1
end

* ---- copy match and steps ----
let e2 = 100*abs(i3/i2 - 1)
let e3 = 100*abs(ia/i2 - 1)
let copy_err = vecmax(e2)
if vecmax(e3) > copy_err
  let copy_err = vecmax(e3)
end
* steps between neighbouring codes (index pairs 0-1, 2-3, 4-5, 6-7, 7-8, 9-10, 10-11)
let s1 = 100*(i2[1]/i2[0] - 1)
let s2 = 100*(i2[3]/i2[2] - 1)
let s3 = 100*(i2[5]/i2[4] - 1)
let s4 = 100*(i2[7]/i2[6] - 1)
let s5 = 100*(i2[8]/i2[7] - 1)
let s6 = 100*(i2[10]/i2[9] - 1)
let s7 = 100*(i2[11]/i2[10] - 1)
compose stepv values s1 s2 s3 s4 s5 s6 s7
let step_max = vecmax(stepv)
let step_min = vecmin(stepv)
let a = 1e6*i2[0]
echo "it2_c0_ua = $&a"
let a = 1e6*i3[0]
echo "it3_c0_ua = $&a"
let a = 1e6*ia[0]
echo "ita_c0_ua = $&a"
let a = 1e6*i2[7]
echo "it2_c64_ua = $&a"
let a = 1e6*i3[7]
echo "it3_c64_ua = $&a"
let a = 1e6*ia[7]
echo "ita_c64_ua = $&a"
let a = 1e6*i2[10]
echo "it2_c128_ua = $&a"
let a = 1e6*i3[10]
echo "it3_c128_ua = $&a"
let a = 1e6*ia[10]
echo "ita_c128_ua = $&a"
let a = 1e6*i2[12]
echo "it2_c255_ua = $&a"
let a = 1e6*i3[12]
echo "it3_c255_ua = $&a"
let a = 1e6*ia[12]
echo "ita_c255_ua = $&a"
echo "copy_err_pct = $&copy_err"
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
echo "steps_pct_0/1_15/16_31/32_63/64_64/65_127/128_128/129: $&stepv"
let a = 1e6*idd[7]
echo "idd_ua = $&a"

* ---- compliance: it2 at 0.25 V against 0.6 V ----
* code 255
alter vd0 dc = $&vddv
alter vd1 dc = $&vddv
alter vd2 dc = $&vddv
alter vd3 dc = $&vddv
alter vd4 dc = $&vddv
alter vd5 dc = $&vddv
alter vd6 dc = $&vddv
alter vd7 dc = $&vddv
alter vt2 dc = 0.6
op
let const.ihi = i(vt2)
setplot const
alter vt2 dc = 0.25
op
let const.ilo = i(vt2)
setplot const
let loss = 100*(1 - ilo/ihi)
echo "compliance_loss_c255_pct = $&loss"
alter vt2 dc = 0.3
* code 64
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = 0
alter vd6 dc = $&vddv
alter vd7 dc = 0
alter vt2 dc = 0.6
op
let const.ihi = i(vt2)
setplot const
alter vt2 dc = 0.25
op
let const.ilo = i(vt2)
setplot const
let loss = 100*(1 - ilo/ihi)
echo "compliance_loss_c64_pct = $&loss"
alter vt2 dc = 0.3

* ---- settling, code 128 to 64 at 1 us ----
alter vd7 dc = 0
alter vd6 dc = 0
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = 0
save vt2#branch
option method=gear
tran 2n 5u 0 2n
meas tran ifin avg i(vt2) from=4u to=5u
let it = i(vt2)
let tt = time
* last time before 4.5 us that it2 is outside 1 % of its final value (mean over 4-5 us)
let bad = abs(it/ifin - 1) gt 0.01
let tb = 1u
let kk = 0
while kk < length(tt)
  if tt[kk] < 4.5u
    if bad[kk] > 0.5
      let tb = tt[kk]
    end
  end
  let kk = kk + 1
end
let ts = 1e6*(tb - 1u)
echo "t_settle_us = $&ts"
.endc
.end
