* --------------------------------------------------------------------------------------------
* ampl.sp: amplitude loop of lahqo
* --------------------------------------------------------------------------------------------
.subckt ampl ipk_p ipk_n ita itail1 iref_amp en rdy vcm vbn vbnc vbp vbpc vdd vss
* --- logic: enb = not en, rdyb = not (rdy and en)
xie1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ logic size
xie2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ logic size
xir1 rdyb rdy nr1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand(rdy, en)
xir2 nr1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ nand(rdy, en)
xir3 rdyb rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand(rdy, en)
xir4 rdyb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nand(rdy, en)

* --- rectifier halves: each sinks |s| + standing from q
* The halves meet at a class-AB node n that never leaves conduction, so it loses no charge at the
* crossings. The first cut's diode node swung 0.9 V every cycle and read 49 % low.
xhp ipk_p qd vint vgk en enb vcm vbn vbnc vbp vbpc vdd vss ampl_hw
xhn ipk_n qd vint vgk en enb vcm vbn vbnc vbp vbpc vdd vss ampl_hw
* qd: PMOS diode of 16 equal fingers for the mn copies of both halves (0..2.5 uA), 1/16 into vint
xsq sq enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable switch
xq qd qd sq vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16  $ diode 16 fingers, qd high at ss_cold; W = 8 L = 4 was too slow a node for the loop
xqo vint qd sq vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger: 1/16 into vint
* vgk: replica of mn (16 fingers) under mk (16 fingers) fed by one vbp unit (about 2.5 uA):
* ~0.16 uA a finger, so mn and mk carry Iq ~ 0.16 uA at s = 0, at n's own level. Iq sets the
* standing term (+2 %); 0.1 uA halved it but slowed n at the crossings: -3 % at 9 MHz, ss_cold
xsg sg enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable switch
xpg vgk vbp sg vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit source, 2.5 uA (Iq accuracy is not critical)
xrk vgk vgk nr vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16 mult=16  $ replica of mk, 16 fingers
xrd nr nr vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16  $ replica of mn, 16 fingers
xgoff vgk enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vgk low when disabled

* --- reference: 10 uA * (7/11) / 31 = 0.2053 uA, from equal fingers only
* 7/11 stands for 2/pi, and 31 fingers for 32 centre io1 over the corners. The ramp device xmr
* sits in series above the target copy, so the chain carries min(target, ramp) and the settled
* value is the mirror ratio alone. Its gate is preset before rdy to 11 to 15 % of the target.
xpr iref_amp iref_amp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=11 mult=11  $ 10 uA diode, 11 fingers; W = 8 L = 4: four times the area of W = 4 L = 2 at the same W/L (iref_amp stays near 0.67 V), copy sigma 2.7 to 1.4 %
xpr0 g1 iref_amp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one finger: 0.909 uA
xmt g1s g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=31 mult=31  $ target diode 31 fingers (29 nA each); 32 left io1 at 18.98 to 19.91 uA over the corners at their 5 MHz codes, 31 at 19.61 to 20.58 (phase bench, runs a_* and t_*)
xmtc g1 vbnc g1s vss sky130_fd_pr__nfet_01v8 w=9 l=0.5 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ cascode of the target diode (4.5x the copy cascode, as the currents)
* target copy, 7 separate fingers: 0.2053 uA in all
xmo1 ys g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2 ys g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo3 ys g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo4 ys g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo5 ys g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo6 ys g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo7 ys g1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoc y vbnc ys vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode of the copy: its fingers see the diode fingers Vds (weak-inversion DIBL gave +7 %)
xmr vint rn y vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ramp device, in series above the target (min of the two)
xprp d0 iref_amp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3  $ preset current 3 fingers (0.909 uA each): charges xcr before rdy
xmd0 d0 d0 vss vss sky130_fd_pr__nfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ replica of xmr at 2.7 uA: preset 11 to 15 % of target (narrow xmr: W set by simulation)
xmrs rn rdyb d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ preset switch (before rdy)
xpc1 pc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ramp charge current, ~50 nA from vbp
xpc2 rn rdyb pc1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on after rdy
xcr rn vss sky130_fd_pr__cap_mim_m3_1 w=47 l=47 $ 4.4 pF: ramp ~11 mV/us (2.9 pF gave 10 % overshoot in the whole oscillator at tt)

* --- integrator (PI): vint = cp || (rz + ci)
* vint and the ci node are held at vcm (delta = 0) until rdy.
xcp vint vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF: ripple pole ~1.5 MHz; 0.4 pF gave 34 % step overshoot at tt (bench refstep), ripple 2.0 % at ss_cold
xrz vint vdd vi2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ triode, about 520 kOhm at tt (L = 8.9 measured 775 kOhm tt, 1.25 MOhm ss_cold, 627 kOhm ff_cold, op deck; scaled by length). L = 8.9 overshot a reference step by 52 % at ss_cold, L = 4 raised the start overshoot at ff_cold to 8.7 %
xci vi2 vss sky130_fd_pr__cap_mim_m3_1 w=42 l=42 $ 3.5 pF: zero ~90 kHz; 10 pF with L = 8.9 put it near 20 kHz and the envelope drifted for some 8 us (doc/failures.md)
xs1 vint rdyb vcm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ preset: vint = vcm before rdy
xs2 vi2 rdyb vcm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ preset of ci

* --- output: ita diode and copies
* The pair qa (vint) and qb (vcm) steers y of a 0.15 I_T tail out of dn, so itail1 = 4 (0.28 -
* 0.15 y) I_T and delta runs from about +12 % to -40 % at every code. The floor is deep because
* the gm1 against gm2 mismatch moves the delta a sample needs by about 11 % (one sigma), and the
* top stays low because a +33 % top wound the start up to 69 % overshoot at ss_cold.
xpita ita ita vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=25 mult=25  $ I_T diode, 25 equal fingers (W = 40 against 11.52 copied 3 to 5 % off, by corner)
xpd pd ita vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7 mult=7  $ 0.28 I_T into dn
xsd dn enb pd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable switch on the drain side: in the source it cost about 3 %
xpe pe ita vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3  $ steering tail reference, 0.12 I_T
xse e enb pe vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable switch, drain side
xme e e vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8  $ tail reference diode, 8 fingers
xmtl ts e vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=10 mult=10  $ steering tail 10/8 of the reference (0.15 I_T): the pair never switches fully
xqa dn vint ts vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ steering pair, weak inversion at all codes
xqb qbd vcm ts vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4  $ reference side 4 : 1, so y = 0.2 and delta = 0 at vint = vcm
xmdk dn vbnc dd vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ holds the diode's V_DS at 0.19 to 0.31 V, near the tail's 0.35 V; on vgk the bench ran 17 times slower
xmd dd dn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ dn diode (0.18..0.29 I_T); at V_DS = Vgs the outputs lost 3.4 to 4.3 %
xo itail1 dn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4  $ 4 outputs (itail1 = 4 dn)
xdo dn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output off when disabled
xeo e enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail off when disabled
* --- large-state clamp: tail 1 off while the steering pair sits at its floor
* In a large state the CDU inputs clip for gm1's and gm2's paths alike, so the delta floor no
* longer damps it and the loop rails with io1 near 69 uA (bench recover). Once qb carries less
* than a tenth of the steering tail (y > 0.9), gm1 is cut to zero, which damps any swing; the
* loop takes over again as y falls. A trip on vint itself (a device from vcm) moved with its
* body-biased threshold and never fired at ss_cold (vint 1.68 V at code 255, bench range).
xkq qbd qbd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2  $ senses qb's current
xkm kn qbd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2  $ copy of qb into kn
xkr kn e vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ one finger of the tail reference: a tenth of the tail
xkc3 kill kn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverter
xkc4 kill kn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter
xkc5 dn kill vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shorts the dn diode: itail1 = 0
.ends ampl

* ampl_hw: one rectifier half. iin held at vcm; sources (|iin|/4 + standing)/16 into vint, half of
* it through its own diode qk, half through the shared diode qd.
.subckt ampl_hw iin qd vint vgk en enb vcm vbn vbnc vbp vbpc vdd vss
xsb sb enb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ enable switch
xpb pb vbp sb vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4  $ Ib 4 fingers (equal W: kit W-scaling is poor)
xpbc iin vbpc pb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4  $ cascode 4 fingers
xm x g vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4  $ m1 4 fingers: takes Ib + i (4.8..24.8 uA)
xm1k iin vbnc x vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4  $ m1 cascode 4 fingers (vbnc): m1 and its copy see the same Vds
xa1 da iin ta vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ amplifier pair, weak inversion
xa2 g vcm ta vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to xa1
xsl sl enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable switch of the load
xl1 da da sl vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load, wide for low Vsg at ss_cold
xl2 g da sl vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror load output
xta ta vbn tb vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit NMOS source, 2.5 uA
xts tb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable switch
xgc g enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ m1 off when disabled
xcc g iin sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ Miller cap ~75 fF: 100 and 130 fF raised the input loop margin but read the rectifier 3.1 to 3.3 % low
* quarter copies meet at n: net s = -i/4 into n
xsc sc enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable switch
xpc pc vbp sc vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Ib/4: one finger of xpb
xpcc n vbpc pc vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ its cascode (one finger of xpbc)
xm1c xc g vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of m1: (Ib + i)/4
xm1ck n vbnc xc vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one finger of its cascode: xc tracks x
* class-AB node n: mn sinks the s > 0 half, mk supplies the s < 0 half; both carry Iq at s = 0
xmnk n vbnc nd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode of mn, as xmnck: mn and its copy see the same V_DS
xmn nd n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mn: NMOS diode, s > 0 half; L = 1: L = 2 slowed n (-7 % at 9 MHz, tt)
xmnck qd vbnc ncd vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode: with its drain at qd the copy read 2.7 % high at tt, 1.3 % low at ss_cold
xmnc ncd n vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of mn into qd (matched to xmn)
xmk qk vgk n vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ common gate, s < 0 half; short: little capacitance at n
* qk: mk's own PMOS diode (a shared one sat 0.2 V below the other half's n at ss_cold, and mk
* conducted backwards); 1/16 into vint
xsk sk enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable switch
xk qk qk sk vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16  $ diode 16 fingers, qk above n at ss_cold; W = 8 L = 4 was too slow a node for the loop
xko vint qk sk vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger: 1/16 into vint
.ends ampl_hw
