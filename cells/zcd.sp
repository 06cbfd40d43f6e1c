* --------------------------------------------------------------------------------------------
* zcd.sp: zero-crossing comparator
* --------------------------------------------------------------------------------------------
* iin is held within a few mV of vcm by a regulated class-A input, so the OTA output that feeds it
* stays compliant. A half-size copy of m1 against half of Ib gives x = -iin/2, which swings rail to
* rail at each crossing, and switched unit currents set about +-0.7 uA of hysteresis.
.subckt zcd iin out en on vcm vbn vbnc vbp vbpc vdd vss
* --- enable
xie1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ en inverter, logic size
xie2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ en inverter, logic size
* --- comparator on: the comparing branch and the output run only while on is high (the trim
*     search), so no logic edges run beside the oscillator after the trim. The input stage follows
*     en alone and keeps iin at vcm for the OTA output that feeds it
xcn1 cb on cn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cb = nand(on, en)
xcn2 cn en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand(on, en)
xcp1 cb on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand(on, en)
xcp2 cb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand(on, en)
xci1 c cb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ c = on and en
xci2 c cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ c = on and en
* --- input bias Ib = 8 PMOS units: 14.8 uA at tt (a cascoded unit gives 1.85 uA, not 2.5: the
*     unit source runs at V_SD 0.27 V under its cascode), above the 10 uA input peak
xsb sb enb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ enable switch, ~10 mV drop
xpb pb vbp sb vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 mult=2  $ Ib 2 fingers (equal W: kit W-scaling is poor)
xpbc iin vbpc pb vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=2 mult=2  $ cascode 2 fingers, keeps Ib flat at iin
* --- m1: sinks Ib + iin (4.8 to 24.8 uA); L=1 for output resistance and matching to m1c
xm iin g vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 mult=2  $ m1 2 fingers: gm ~ 0.35 mS at Ib in all
* --- regulating amplifier: NMOS pair at vcm (PMOS pair has no room at 1.7 V), 2.5 uA tail
xa1 da iin ta vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, gm ~ 70 uS
xa2 g vcm ta vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xa1 (sets iin - vcm offset)
xsl sl enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable switch of the mirror load
xl1 da da sl vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load, wide for low Vsg at ss_cold
xl2 g da sl vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load output
xta ta vbn tb vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two NMOS units, 5 uA
xts tb en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable switch
xgc g enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds m1 off when disabled
xcc g iin sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ Miller cap ~110 fF: unity gain ~50 MHz, pole split
* --- comparator: half copies of Ib and m1 meet at x (net -iin/2)
xsc sc cb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable switch
xpc pc vbp sc vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ Ib/2: one finger of xpb
xpcc x vbpc pc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, narrow: little charge to move at x
xm1c x g vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one finger of m1: sinks (Ib + iin)/2
xxc x cb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds x low while off
* --- hysteresis: +-ih at x is +-2 ih at iin. Each unit source is steered, never switched off:
*     the side not feeding x dumps into a rail, so hp and hn stay at a fixed voltage (a switched-off
*     source let its node float and kicked x with its charge when switched on)
xhp hp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ih ~0.3 uA source from vbp
xhps x xb hp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ into x while x high (iin < 0)
xhpd vss xbb hp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ to vss while x low
xhn hn vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ih ~0.3 uA sink from vbn
xhns x xb hn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ from x while x low (iin > 0)
xhnd vdd xbb hn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ from vdd while x high
* --- output: xb = not x; out = c and xb. Logic devices at L = 0.18, not the kit's minimum: at
*     ff_cold the L = 0.15 gates here took the simulator 16 Newton iterations a time point (21000
*     for 4 us of the comparator alone against 3300 at L = 0.18; doc/failures.md); the delay
*     stays 12.9 to 14.7 ns over the corners against the 20 ns budget (zcd bench, sign-off run of
*     commit 7d9fdbc)
xi1n xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ first inverter, small gate load on x
xi1p xb x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ first inverter
xi2n xbb xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ xbb = not xb: the dump switches' gates
xi2p xbb xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter
xn1a ob xb n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand(xb, c)
xn1b n1 c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand(xb, c)
xn1c ob xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand(xb, c)
xn1d ob c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand(xb, c)
xo1n out ob vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ output inverter, drives ~20 fF
xo1p out ob vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ output inverter
.ends zcd
