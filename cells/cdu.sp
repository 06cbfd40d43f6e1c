* --------------------------------------------------------------------------------------------
* cdu.sp: current differencing unit
* --------------------------------------------------------------------------------------------
* Each input is a regulated common gate: a cascoded sink pulls I_S = 20 uA out of the input, m1
* returns I_S - i_in from y, and a half pair against vcm drives m1's gate. The p side folds
* straight into z and the n side goes through a cascoded NMOS mirror, so z carries ip - in with
* no DC. At ss_cold the amplifier load (xlp) sits near triode, and |Zin| at 5 MHz rises from
* about 0.2 kOhm (tt) to 0.8 kOhm.
.subckt cdu p n z vcm vbn vbnc vbp vbpc vdd vss
*
* ---- p input ----
* I_S = 20 uA: 8 separate unit sinks (W=2 L=2 at 2.5 uA; one W=16 device gives 22 uA, narrow-width effect)
xsp1_1 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp1_2 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp1_3 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp1_4 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp1_5 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp1_6 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp1_7 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp1_8 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide-swing cascode of the sink at unit density (W=2 L=0.5 per 2.5 uA)
xsp2 p vbnc sp vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* common gate: wide and short (weak inversion despite body effect) keeps its gate below vdd - 0.25 V at ss_cold
xm1p yp gp p vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
* amplifier device sensing p: 2.5 uA, gm ~70 uS, gain ~60 into the gate of m1
xap gp p sap vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* its reference twin at vcm (drain to vdd): p settles where both carry 2.5 uA
xrp vdd vcm sap vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* amplifier tail 5 uA (2 units); ~0.2 V across it at ss_cold
xtp_1 sap vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp_2 sap vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* amplifier load 2.5 uA (1 PMOS unit)
xlp gp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 I_S = 40 uA into y: 6 separate PMOS W=4 L=1 units at vbp (5.75 uA each, 2.38 x the W=4 L=2
* unit within +-4 % over the four corners) and 2 W=4 L=2 units (2.4 uA) to trim the sum to 39 uA
* (7 L=1 units gave 40.3 uA and put the CDTA 1 uA over its 260 uA); 8 drains load y with ~45 fF
* where 16 L=2 units gave 90 fF
xpp_1 yp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpp_2 yp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpp_3 yp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpp_4 yp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpp_5 yp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpp_6 yp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpp_7 yp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpp_8 yp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* folded common gate to z, I_0 = 20 uA: W=24 L=0.35 (half the gate area of W=32 L=0.5). Its |Vgs|
* puts y at ~1.47 V ss_cold, ~1.38 V ss_hot, so z stays compliant to VZ + 0.15 V (gz <= 0.46 uS);
* L=0.25 was faster but left y at 1.30 V at ss_hot (gz 1.04 uS), W=8..16 L=0.25 had too little gm ro
xcp z vbpc yp vdd sky130_fd_pr__pfet_01v8 w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
*
* ---- n input ----
* as xsp1
xsn1_1 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1_2 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1_3 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1_4 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1_5 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1_6 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1_7 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1_8 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as xsp2
xsn2 n vbnc sn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* as xm1p
xm1n yn gn n vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
* as xap
xan gn n san vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* as xrp
xrn vdd vcm san vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* as xtp
xtn_1 san vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn_2 san vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as xlp
xln gn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* as xpp
xpn_1 yn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn_2 yn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn_3 yn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn_4 yn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn_5 yn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn_6 yn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn_7 yn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpn_8 yn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* as xcp, but into the NMOS diode
xcn wn vbpc yn vdd sky130_fd_pr__pfet_01v8 w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
*
* ---- NMOS wide-swing mirror of the n branch into z ----
* diode-side cascode at the unit cascode density (20 uA)
xdc wn vbnc mn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* diode: W=8 L=1 for the DC error of z (node 2). At L=0.25 it ran in weak inversion (gm/Id 18 /V,
* now 12) and its Vth mismatch with xzd gave most of node 2's offset (doc/failures.md, mismatch).
* The slower wn adds lag to n -> z only, which carries signal in CDTA2 alone, outside the io1 path.
* Note that V_DS is only 21 mV above V_DSAT at ff_cold and 50 mV at tt (runs g3_a1_op_ff_cold and
* g3_a1_op_tt).
xdd mn wn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* output cascode: z output conductance
xzc z vbnc mz vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* copy of xdd at its size, same V_DS through the matched cascodes
xzd mz wn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends cdu
