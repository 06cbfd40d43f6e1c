* --------------------------------------------------------------------------------------------
* ota.sp: multi-output OTA on a multi-tanh doublet
* --------------------------------------------------------------------------------------------
* A plain pair reaches Gm / I_T = 4.5 /V only in strong inversion, where Gm grows as sqrt(I_T) and
* the range rows fail. The doublet (two pairs at 10 : 1 with opposite offsets, half the tail each)
* keeps Gm nearly proportional to I_T and flat over +-70 mV.
* The mirrors are short-channel units (PMOS W = 6 L = 0.18) under their own cascodes, so d1 and d2
* carry about 45 fF and the copies see the diode's V_DS at any output level.
* cff feeds a current proportional to d v(in)/dt into s2, and pair 2 passes most of it to d2. This
* leads every output by a fixed fraction of the mirror lag over the codes without loading the mirrors.
.subckt ota in ref tail xa xb xc xe xf vcm vbn vbnc vbp vbpc vdd vss
*
* ---- doublet ----
* pair 1, in side: 10 x the ref side (offset n Ut ln 10 ~ 80 mV). The ratio was 7 : 1. The wider
* ratio takes back most of the Gm that the wider splitters add, and the larger device's lower V_GS
* lifts the tail by about 9 mV more
xm1a d1 in s1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* pair 1, ref side
xm1b d2 ref s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair 2, in side (mirror image of pair 1)
xm2a d1 in s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair 2, ref side
xm2b d2 ref s2 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* tail splitter for pair 1: triode, half on ref and half on in, so its conductance follows
* (in + ref)/2 - s1 and not the common mode. At W = 2 the halves dropped 0.21 V at the code-255
* tail and left the tail sink 49 mV under its knee at ss_hot. W = 5 drops about 0.1 V, but on the
* 7 : 1 pair it raised Gm by 16 to 18 % because s1 and s2 sit less apart
xs1a s1 ref tail vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs1b s1 in tail vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* tail splitter for pair 2, matched to xs1
xs2a s2 ref tail vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs2b s2 in tail vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* feed-forward lead: 12 x 12 um MIM (about 0.3 pF, was 5 x 5 um). The drawn cell's wiring lags
* more than the schematic's mirrors, and the wider splitters shunt more of the lead into the tail.
* Top plate on s2, bottom plate on in, so its substrate parasitic lands on the big z node
xcff s2 in sky130_fd_pr__cap_mim_m3_1 w=12 l=12
*
* ---- PMOS mirrors: unit W=6 L=0.18 at I_T/2 (|Vgs| 0.90 V tt, 1.07 V ss_cold at 20 uA, so the
* pair drains sit >= 0.6 V at ss_cold), each unit under its own cascode W=6 L=0.18 at vbpc
* (holds the unit's V_SD near 0.45 V tt, 0.38 V ss_cold) ----
* in-side diode (wide-swing: the bottom's gate is the cascode's drain d1)
xpd1 cpd1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpd1k d1 vbpc cpd1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
* +1x source of xa, cascoded copy of d1
xpa cpa d1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpak xa vbpc cpa vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
* +1x source of xb
xpb cpb d1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpbk xb vbpc cpb vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
* +2x source of xe: two separate units (one W=12 device copies off, narrow-width effect)
xpe1 cpe1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpe1k xe vbpc cpe1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
* second unit of xe
xpe2 cpe2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpe2k xe vbpc cpe2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
* feeds the in-side NMOS diode
xpn1 cpn1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpn1k n1 vbpc cpn1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ref-side diode
xpd2 cpd2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpd2k d2 vbpc cpd2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
* -1x source of xc
xpc cpc d2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpck xc vbpc cpc vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
* -2x source of xf: two units
xpf1 cpf1 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpf1k xf vbpc cpf1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
* second unit of xf
xpf2 cpf2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpf2k xf vbpc cpf2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
* feeds the ref-side NMOS diode
xpn2 cpn2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpn2k n2 vbpc cpn2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
* dummy: d2 carries six units like d1, so both sides have the same pole (drain at vdd, no current)
xpx2 vdd d2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.58 ps=12.58
*
* ---- NMOS mirrors: unit W=4 L=0.25 at I_T/2 (fT ~8 GHz), each under its own cascode W=8 L=0.25
* at vbnc (wide so the unit keeps V_DS >= 0.1 V at ss_cold and at the 81 uA tail) ----
* in-side NMOS diode (carries I_d1; wide-swing: the bottom's gate is the cascode's drain n1)
xnd1 cnd1 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd1k n1 vbnc cnd1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sinks I_d1 at xc
xnc cnc n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnck xc vbnc cnc vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sinks 2 I_d1 at xf: two units
xnf1 cnf1 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf1k xf vbnc cnf1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* second unit of xf
xnf2 cnf2 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnf2k xf vbnc cnf2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ref-side NMOS diode (carries I_d2)
xnd2 cnd2 n2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd2k n2 vbnc cnd2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sinks I_d2 at xa
xna cna n2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnak xa vbnc cna vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sinks I_d2 at xb
xnb cnb n2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbk xb vbnc cnb vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sinks 2 I_d2 at xe: two units
xne1 cne1 n2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xne1k xe vbnc cne1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* second unit of xe
xne2 cne2 n2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xne2k xe vbnc cne2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends ota
