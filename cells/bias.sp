* --------------------------------------------------------------------------------------------
* bias.sp: bias, VCM, VZ and rdy
* --------------------------------------------------------------------------------------------
* Areas and perimeters are in um, because the models set scale=1u: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt bias iref en rdy vcm vz vzh vzk vbn vbnc vbp vbpc iamp idac vdd vss
*
* --- enable: enb for the pull-downs, en for the pull-ups ---
xie1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter, minimum
xie1n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter, minimum
*
* --- reference: the bench's 10 uA into four unit diodes (each nfet W=2 L=2 at 2.5 uA = the vbn law).
*     Always on: the bench keeps pushing iref while en is low. ---
xr iref iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4  $ unit diodes, m copies of the unit (the kit's W-scaling is poor)
xsn vbn en iref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ pass to the vbn bus; on with en high (vbn < 0.8 V, Vgs >= 0.9 V)
xpn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ vbn to vss when en is low
*
* --- vbp: four pfet W=4 L=2 diodes at 10 uA (4 x 2.5 uA, the unit law), sunk by four unit nfets;
*     10 uA and the slew boost below let the vbp bus (9.2 pF of PMOS gates) settle within the rdy budget. ---
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4  $ PMOS unit diode, 2.5 uA each
xbps vbpk iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4  $ unit sink on the reference diode (valid before vbn is charged), uncascoded
xbpk vbp en vbpk vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ switch: the vbp sinks off when en is low
xpp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ vbp to vdd when en is low
* slew boost (start-up: 9.2 pF of PMOS gates on the bus): 12 more unit sinks (30 uA) pull vbp down
* until a PMOS unit at vbp sources 70 % of a unit (pk rises), then they are cut; disarmed after rdy.
xpk pk vbp pkv vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS unit at vbp: sources 2.5 uA once vbp is at its level
xpkv pkv armb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ detector supply, off after rdy
xpks pk iref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=2 ad=0.406 as=0.406 pd=3.38 ps=3.38  $ 0.7 x unit from the reference diode: pk high at >= 70 %
xbe1 bst pk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bst = NOR(pk, armb): boost while armed and vbp high
xbe2 bst armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR pull-down
xbe3 bn1 pk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NOR pull-up, series
xbe4 bst armb bn1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NOR pull-up, series
xbe5 bstb bst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ bstb inverter: the vz, vzk buffers wait for vbp (their input vzi is not valid before)
xbe6 bstb bst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ bstb inverter
xbbs vbbk iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12 mult=12  $ 12 unit sinks: boost 30 uA
xbbk vbp bst vbbk vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ boost switch
*
* --- vbpc: bus law, pfet W=0.84 L=2 diode at 2.5 uA (holds the PMOS unit's |V_DS| near 0.2 V) ---
xbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ narrow diode: |Vgs| above the cascode's by the unit's V_DS
xbpcs vbpck iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit sink 2.5 uA on the reference diode
xbpck vbpc en vbpck vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switch: off when en is low
xppc vbpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ vbpc to vdd when en is low
*
* --- vbnc: bus law, nfet W=0.42 L=2 diode at 2.5 uA (holds the NMOS unit's V_DS near 0.18 V); four
*     diode-source pairs (10 uA): 2.9 pF of cascode gates charge in ~0.3 us ---
xbnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4  $ narrow diode at 2.5 uA: Vgs above the cascode's by the unit's V_DS
xbncs vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4  $ PMOS unit source 2.5 uA
xpnc vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ vbnc to vss when en is low
*
* --- iamp: cascoded sink of 10 uA, the amplitude loop's reference. Four units of W=2 L=1.81: under
*     the vbnc cascode (V_DS ~0.18 V) a W=2 L=2 unit gives only 2.33 uA; the shorter source gives 2.50 uA ---
xia1 ia1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.81 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.5 uA at V_DS 0.18 V (separate instances: matching)
xiac1 iamp vbnc ia1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit cascode
xia2 ia2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.81 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.5 uA at V_DS 0.18 V
xiac2 iamp vbnc ia2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit cascode
xia3 ia3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.81 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.5 uA at V_DS 0.18 V
xiac3 iamp vbnc ia3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit cascode
xia4 ia4 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.81 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.5 uA at V_DS 0.18 V
xiac4 iamp vbnc ia4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit cascode
* --- idac: cascoded sink of 2.5 uA, the DAC's reference (same source device as iamp) ---
xid id1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1.81 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.5 uA at V_DS 0.18 V
xidc idac vbnc id1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit cascode
*
* --- VZ replica: nfet W=4 L=1 at 10 uA, its source s held near 0.37 V at tt by a flipped voltage
*     follower: s = vq - Vgs(xlev), vq from a diode like the vbnc one but longer (L=2.5: s 75 mV
*     higher than with the vbnc diode itself, since the OTA tail sat at 0.23 V, below the DAC sink's
*     knee, and its HD2 followed: doc/failures.md), on a private small node, so vzi is valid as soon
*     as vbp is, without waiting for the 2.9 pF vbnc bus. It does not track over temperature well
*     (open for the corners release, see the figures in the header). ---
xq vq vq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ vbnc-like diode at 2.5 uA, L=2.5 (not 2): lifts s by 75 mV
xqs vq vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS unit 2.5 uA
xlev y vq s vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ follower at 2.5 uA, weak inversion: s = vq - Vgs; wide (40 um) for a low Vgs
xlb y vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS unit 2.5 uA, the follower's current
xh s y vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ shunt device: sinks the replica's 10 uA + 2.5 uA; loop gain gm*ro of xlev
xpy y enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ y to vss when en is low
* Miller cap across xh: without it the loop gain stayed above one up to 10 GHz (capacitive
* feed-through past 300 MHz) and had no unity-gain crossing (benches/stability.py). Across xh,
* not to vss: a cap from y to vss delayed the loop at start-up and vzi rose to 1.7 V at ss_cold.
xlc y s sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xrz vzi vzi s vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ replica of the OTA pair device, 10 uA
xrzs vzi vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4  $ PMOS unit 2.5 uA, four units: 10 uA
*
* --- az and ah: single-stage followers (NMOS pair, PMOS mirror, output at the mirror's copy),
*     vz = vzi and vzh = vzi. Each load is its own compensation: az drives only vz with the 41 pF
*     (OTA gates, no DC current), ah the node-2 hold (4.6 pF through the hold gate) and 5.5 pF.
*     The first release's two-stage Miller follower drove both and had 33 deg at tt. Two
*     followers, not one, because of the single stage's 1/gm output resistance (about 7 kOhm):
*     the ~4 uA that the held node 2 draws between rdy and rel would move vz with it, and vz
*     moving feeds OTA2, CDU3 and node 2 again (a positive loop of gain near one). The pair at
*     L = 2 and a wide PMOS mirror keep az's offset from the single stage's unequal drain voltages
*     to -3.5 mV at tt and -6 mV at ss_cold (-9.6 and -23 mV with L = 1 and a W = 8 L = 2 mirror).
*     ak and ah are sized for their hold tails below, and take the shorter devices' offset.
*     ak takes vz, not vzi, as its input: at ss_hot vz still lags vzi by 30 mV when rdy rises,
*     and node 1 held 72 mV above vz put a 24 uA spike on io2 as the tails came in (phase bench);
*     from vz the spike is 16 uA. The hold current cannot reach vz through a gate. ah stays on
*     vzi, because from vz it held rdy back to 1.41 us at ss_hot. ---
xazg azta bstb azt0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ off while vbp is not up (vzi not valid)
xazt azt0 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4  $ tail 4 x unit 10 uA: slew and gm for the 41 pF
xaza vz vz azta vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ pair, feedback side, drain at the output; weak inversion
xazb azda vzi azta vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ pair, input side
xazla azda azda vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ mirror diode 5 uA
xazlb vz azda vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ mirror output, drives vz
xahg ahta bstb aht0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ off while vbp is not up
xaht aht0 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4  $ tail 4 x unit 10 uA: the hold's 4 uA within ~30 mV
xaha vzh vzh ahta vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=20 mult=20  $ pair, feedback side, drain at the output; 20 short units: gm near weak inversion at the hold tail
xahb ahda vzi ahta vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=20 mult=20  $ pair, input side, as xaha
xahla ahda ahda vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=12 mult=12  $ mirror diode 5 uA; wide and short: at the hold tail's 95 uA it leaves the pair 0.16 V of V_DS at ss_cold
xahlb vzh ahda vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=12 mult=12  $ mirror output, drives vzh; as xahla
* vzh keeps 5.5 pF of its own, as vzk (xakd)
xahc vzh vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xahd vss vzh vss vss sky130_fd_pr__nfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=10 mult=10  $ vzh decoupling, about 5 pF, as xakd
* vz start boost: the follower slews the 41 pF at only 10 uA. While armed, with vbp up and vz still
* below the okz threshold, two wide PMOS sources at vbp (about 40 uA) charge vz straight.
xbzi1 okzb okz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter
xbzi2 okzb okz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter
xbzn1 bzg arm bz1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ bzg = NAND(arm, okzb, bstb): low while boosting
xbzn2 bz1 okzb bz2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND3 series stack
xbzn3 bz2 bstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND3 series stack
xbzp1 bzg arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND3 pull-up
xbzp2 bzg okzb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND3 pull-up
xbzp3 bzg bstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND3 pull-up
xbzs bzs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2  $ boost source, about 20 uA (not a matched unit)
xbzw vz bzg bzs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ boost switch
* vz decoupling: sixteen nfet gate capacitors W=30 L=10 (about 2.6 pF each, 41 pF in all; short
* fingers keep the channel's RC corner near 300 MHz). The OTA references' gate capacitance couples
* the pair sources' swing into vz: without decoupling vz carried 1.8 mV at 2f, which entered every
* OTA as HD2 of -28 dBc on io1 (doc/failures.md). On the first release's two-stage follower,
* whose output was inductive, it resonated (doc/failures.md); on az it is the dominant pole.
xazd vss vz vss vss sky130_fd_pr__nfet_01v8 w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=16 mult=16
* --- ak buffer: as az, input device 1.35x wider: vzk = vz + 6 to 15 mV (the start kick); its load
*     is node 1 (4.6 pF, near-zero DC: gm1 and gm2 kick currents cancel) until rel, and xakcc after.
*     The kick sets the amplitude at the release, where delta still sits at its preset, so that
*     amplitude must stay well below the set one where it is largest: code 128 with fast devices
*     at 1.9 V and 85 C (the kick rises with temperature, the amplitude with Gm). There 1.35x
*     leaves a factor of about 1.7 in kick before the start overshoots 10 % (doc/failures.md). ---
xakg akta bstb akt0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ off while vbp is not up (vzi not valid): the output is not pulled toward a false vzi
xakt akt0 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4  $ tail 4 x unit 10 uA: loop gain above one with node 1 held and the tails closed
xaka vzk vzk akta vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=20 mult=20  $ pair, feedback side, drain at the output; 20 short units: gm near weak inversion at the hold tail
xakb akda vz akta vss sky130_fd_pr__nfet_01v8 w=10.8 l=1 ad=3.132 as=3.132 pd=22.18 ps=22.18 m=20 mult=20  $ pair, input side 1.35x wider: the kick; as xaka
xakla akda akda vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=12 mult=12  $ mirror diode 5 uA; wide and short: at the hold tail's 95 uA it leaves the pair 0.16 V of V_DS at ss_cold
xaklb vzk akda vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=12 mult=12  $ mirror output, drives vzk; as xakla
xakcc vzk vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* The hold pair's gate (160 um2) couples the probe side straight into vzk: with 0.5 pF alone the
* loop gain stayed above one up to 1 GHz (benches/stability.py). About 5 pF more, a gate
* capacitor in L = 3 fingers for a channel corner above 1 GHz, puts the run-state crossing near 4 MHz.
xakd vss vzk vss vss sky130_fd_pr__nfet_01v8 w=20 l=3 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=10 mult=10  $ vzk decoupling, about 5 pF
*
* --- hold tails: until the loop nodes are released, their DC error currents (current-copy
*     mismatch of the CDUs and OTAs, up to 13 uA) flow into vzk and vzh, and at 10 uA of tail
*     (1/gm near 7 kOhm) 8 uA moved vzk by 60 mV, out of the okk window (phase bench, tt, one
*     mismatch sample: rdy never rose). While held, ak and ah take about 180 uA more tail, so
*     +-15 uA moves them by under 10 mV at every corner (benches/bias.sp). bias has no rel, so
*     the hold tails stay on until a copy of the rel delay of cells/lahqo.sp, made 1.5 times
*     slower, has run out after rdy. ---
xhd1 hdb rdy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter
xhd2 hdb rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter
xhdu hdl hdb hdm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up as rel's, two L = 10 (the W = 0.42 L = 20 bin is bad at ss)
xhdv hdm hdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, second half
xhdd hdl hdb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ reset at once when rdy falls
xhdc vss hdl vss vss sky130_fd_pr__nfet_01v8 w=15 l=10 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ 1.5 x rel's capacitor: the hold tails outlast the hold at every corner
xhd3 hdlb hdl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter, squares the ramp
xhd4 hdlb hdl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter
xhd5 late hdlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter: late high once the hold is over
xhd6 late hdlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter
* hold = NOR(late, bst): no hold tail before vbp is up, as the main tails
xhn1 hold late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR pull-down
xhn2 hold bst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR pull-down
xhp1 hn1 late vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NOR pull-up, series
xhp2 hold bst hn1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NOR pull-up, series
xakx akx0 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=45 mult=45  $ ak hold tail, about 180 uA; short L keeps the vbn load small
xakw akta hold akx0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ ak hold tail switch
xahx ahx0 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=45 mult=45  $ ah hold tail, as xakx
xahw ahta hold ahx0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ ah hold tail switch
*
* vzk start boost, as the vz one: ak slews node 1 at only 5 uA. One PMOS source at vbp (about
* 10 uA) while vzk is below the okk threshold.
xbki1 okkb okk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter
xbki2 okkb okk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter
xbkn1 bkg arm bk1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ bkg = NAND(arm, okkb, bstb): low while boosting
xbkn2 bk1 okkb bk2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND3 series stack
xbkn3 bk2 bstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND3 series stack
xbkp1 bkg arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND3 pull-up
xbkp2 bkg okkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND3 pull-up
xbkp3 bkg bstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND3 pull-up
xbks bks vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ boost source, about 10 uA (not a matched unit)
xbkw vzk bkg bks vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ boost switch
*
* --- VCM = vdd/2: reference from two equal pfet diodes in series, each in its own well (source = body),
*     so each takes vdd/2 whatever the corner; a shunt buffer whose output mirror (x20 of a small diode)
*     gives ~1 mS, and a MOS decoupling capacitor sized for the real AC load (+-5 uA at 5 MHz: the
*     near-cancelling dumps of unused OTA outputs) within +-5 mV. ---
xdsw dv enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ divider off when en is low; wide: < 1 mV drop at 4 uA
xd1 vr vr dv dv sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ upper diode: 0.1 uA at ss_cold (settles in ~50 ns; W=4 L=1 gave 1 nA, ~5 us), 4 uA at tt
xd2 vss vss vr vr sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ lower diode, identical to the upper one
xct ctl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2  $ tail 2 x unit: 5 uA
xcl cdl vcm ctl vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ pair, feedback side (left); wide so the tail keeps >= 0.15 V at ss_cold
xcr cdr vr ctl vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ pair, reference side (right)
xcpl cdl cdl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5 mult=5  $ left diode 2.5 uA (5 fingers of W=1: ratios exact)
xcpm cdr cdl vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4  $ mirror of the left side, 0.8: 2.0 uA
xcpr cdr cdr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ right diode: the remaining 0.5 uA, its low gain keeps this pole near 10 MHz
xco vcm cdr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20  $ output x20 of the right diode: 10 uA
xcs vcm vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4  $ output sink 4 x unit: 10 uA
xcpu cdr en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ output device off when en is low
xcpd vcm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ vcm to vss when en is low: the restart begins from a known state
xcdc vss vcm vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 ad=29.0 as=29.0 pd=200.58 ps=200.58 m=6 mult=6  $ MOS decoupling 6 x 1000 um2 ~ 8.5 pF each: dominant pole and the 5 MHz hold
*
* --- rdy, self-timed. Eight checks, all high before rdy may rise:
*     c       a replica tail unit (vbn, vbnc) mirrored against 80 % of a unit taken straight from
*             the bench reference (always valid): the tail mirrors carry about 90 %;
*     okz/oyz vz within vzi +-56 mV, okk/oyk vzk within vzi + 15 mV +-56 mV, okh vzh > vzi - 56 mV,
*             okc vcm > vr - 51 mV (vzh and vcm rise from below, so one side suffices);
*     okv     the check pairs have their headroom (vdd above 1.58 to 1.62 V);
*     then a timer (a unit current into xtc, ~0.1 us).
*     Each window is the n Ut ln 3 of a pair with three units on one side and one on the other.
*     Every window is at least 6 sigma of the offset it sees (the follower's and the check pair's
*     own), from 40 mismatch samples at tt: follower offsets vz -3.6 +-2.7 mV, vzk 25.8 +-1.7 mV
*     against vzi (with a 1.8x kick pair, before the 1.35x one; rdy still rises in every sample,
*     rdy bench), vcm -0.6 +-4.4 mV against vr (benches/bias.sp); check-pair trip points -55.7
*     +-3.6 mV (4 um pairs) and -51.1 +-2.5 mV (8 um pairs) in a DC sweep of the pair alone. The
*     first release's windows were about +-4 mV, and in some samples rdy never rose.
*     A set-reset latch (reset by en low or by the supply detector, at once) holds rdy; rdy disarms
*     the checks (no current after). ---
xar1 arm enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ arm = NOR(enb, rdy): checks on only while en high and rdy low
xar2 arm rdy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR pull-down
xar3 an1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NOR pull-up, series
xar4 arm rdy an1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NOR pull-up, series
xab1 armb arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ armb inverter
xab2 armb arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ armb inverter
* arms: arm with a slow fall (~0.2 us, a unit current into 0.2 pF) for the comparator tails, so that
* switching them off after rdy does not kick vzi, vz, vzk and vr (a fast switch-off put +18 mV on vzi)
xas1 arms armb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ fast rise: the checks arm at once with en
xas2 arms armb as1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ slow fall through the unit below
xas3 as1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit sink 2.5 uA: sets the fall time
xasc arms vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9  $ ~0.2 pF
* c: tail-mirror check. Every device four times over (m = 4 divides the kit's mismatch term by 2,
* as four separate instances would): with one of each the
* current ratio at c was 1.157 with a sigma of 4.7 % (40 DC mismatch samples), a window of 3.4
* sigma; with four, 1.163 and 2.3 %, 7 sigma.
xrr rr1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4  $ replica unit source, 4 units
xrrc ra vbnc rr1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4  $ replica unit cascode, 4 units
xrsw rv armb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ check supply, off once rdy is set
xra ra ra rv vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4  $ mirror diode, 4 units
xrb c ra rv vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4  $ mirror output into c, 4 units
xrs c iref vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78 m=4 mult=4  $ 0.8 x unit from the reference diode, 4 units
xc1n cb c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter
xc1p cb c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter
xc2n okt cb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter: okt high when c is high
xc2p okt cb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter
* okz: vz against vzi, high once vz > vzi - ~56 mV
xqzt qzt vbn qzk vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2  $ tail 5 uA, as the az pair's
xqzk qzk arms vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail switch (arms: slow off)
xqza qza vz qzt vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3  $ vz side, 3 units: window n Ut ln 3, about 56 mV at tt
xqzb qzb vzi qzt vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ vzi side, as xazb
xqzl1 qzb qzb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror diode on the vzi side
xqzl2 qza qzb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror output: qza falls once vz side conducts more
xqzpu qza arms vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds qza high (check failed) once disarmed (arms: slow, no kick into vzi)
xqzi1 okz qza vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter: okz high when qza is low
xqzi2 okz qza vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter
* okk: vzk against vzi, high once vzk > vzi + 15 mV - ~56 mV (the ak pair's 1 : 1.35, then 3 : 1)
xqkt qkt vbn qkk vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2  $ tail 5 uA, as the ak pair's
xqkk qkk arms vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail switch (arms: slow off)
xqka qka vzk qkt vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3  $ vzk side, 3 units (xaka is one): window about 56 mV at tt
xqkb qkb vzi qkt vss sky130_fd_pr__nfet_01v8 w=5.4 l=1 ad=1.566 as=1.566 pd=11.38 ps=11.38  $ vzi side, as xakb
xqkl1 qkb qkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror diode
xqkl2 qka qkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror output
xqkpu qka arms vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds qka high (check failed) once disarmed (arms: slow, no kick into vzi)
xqki1 okk qka vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter
xqki2 okk qka vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter
* okc: vcm against vr, high once vcm > vr - ~51 mV
xqct qct vbn qck vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2  $ tail 5 uA, as the vcm pair's
xqck qck arms vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail switch (arms: slow off)
xqca qca vcm qct vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=3 mult=3  $ vcm side, 3 units (xcl is one): vcm > vr - ~56 mV at tt
xqcb qcb vr qct vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ vr side, as xcr
xqcl1 qcb qcb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror diode
xqcl2 qca qcb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror output
xqcpu qca arms vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds qca high (check failed) once disarmed (arms: slow, no kick into vzi)
xqci1 okc qca vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter
xqci2 okc qca vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter
* oyz: vz < vzi + ~56 mV; oyk: vzk < vzi + 15 mV + ~56 mV. With okz, okk a window.
xqyt qyt vbn qyk vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2  $ tail 5 uA
xqyk qyk arms vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail switch (arms: slow off)
xqya qya vz qyt vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ vz side, as xaza
xqyb qyb vzi qyt vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3  $ vzi side, 3 units: window about 56 mV at tt
xqyl1 qya qya vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror diode on the vz side
xqyl2 qyb qya vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror output: qyb falls once the vzi side conducts more
xqypu qyb arms vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds qyb high (check failed) once disarmed (arms: slow, no kick into vzi)
xqyi1 oyz qyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter
xqyi2 oyz qyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter
xqxt qxt vbn qxk vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2  $ tail 5 uA
xqxk qxk arms vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail switch (arms: slow off)
xqxa qxa vzk qxt vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ vzk side, as xaka
xqxb qxb vzi qxt vss sky130_fd_pr__nfet_01v8 w=5.4 l=1 ad=1.566 as=1.566 pd=11.38 ps=11.38 m=3 mult=3  $ vzi side, 3 units (xakb is one)
xqxl1 qxa qxa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror diode on the vzk side
xqxl2 qxb qxa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror output
xqxpu qxb arms vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds qxb high once disarmed (arms)
xqxi1 oyk qxb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter
xqxi2 oyk qxb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter
* okh: vzh > vzi - ~56 mV, as okz (vzh slews at 2 V/us and settles with a 40 ns time constant,
* so one side suffices)
xqht qht vbn qhk vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2  $ tail 5 uA
xqhk qhk arms vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail switch (arms: slow off)
xqha qha vzh qht vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3  $ vzh side, 3 units
xqhb qhb vzi qht vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ vzi side
xqhl1 qhb qhb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror diode on the vzi side
xqhl2 qha qhb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror output
xqhpu qha arms vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds qha high (check failed) once disarmed
xqhi1 okh qha vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter
xqhi2 okh qha vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter
* okv: headroom of the check pairs. On a low supply a pair's diode side runs out of V_DS and a check
* above can pass falsely (okz passed with vz 100 mV low below vdd = 1.52 to 1.56 V). This pair has both
* gates at vzi and a 2x mirror, so qv is high only while its diode side conducts, and it fails rather
* than passes when starved. Its diode side carries what the okk pair's vzi side carries with vzk low,
* 5 uA, in a wider device (W = 7.2 against 5.4, so a higher source), so okv fails before any check
* is fooled.
xqvt qvt vbn qvk vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4  $ tail 10 uA: 5 uA on each side
xqvk qvk arms vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ tail switch (arms: slow off, no kick into vzi)
xqva qva vzi qvt vss sky130_fd_pr__nfet_01v8 w=7.2 l=1 ad=2.088 as=2.088 pd=14.98 ps=14.98  $ diode side, wider than xqkb
xqvb qv vzi qvt vss sky130_fd_pr__nfet_01v8 w=7.2 l=1 ad=2.088 as=2.088 pd=14.98 ps=14.98  $ output side, as xqva
xqvl1 qva qva vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror diode, as xqkl1
xqvl2 qv qva vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2  $ mirror output x2: qv high with a 2 : 1 margin while the diode side conducts
xqvpu qv arms vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds qv high once disarmed (the other checks fail then); a pull-down drew 83 uA through the pair and mirror
xqvi1 qvb qv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter
xqvi2 qvb qv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter
xqvi3 okv qvb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter: okv high when qv is high
xqvi4 okv qvb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter
* allb = NAND(okt, okz, oyz, okk, oyk, okc, okh, okv): low when every check passes
xn60 allb okt n6a vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ NAND8 series stack
xn61 n6a okz n6b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ NAND8 series stack
xn62 n6b oyz n6c vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ NAND8 series stack
xn63 n6c okk n6d vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ NAND8 series stack
xn64 n6d oyk n6e vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ NAND8 series stack
xn65 n6e okc n6f vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ NAND8 series stack
xn66 n6f okh n6g vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ NAND8 series stack
xn67 n6g okv vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ NAND8 series stack, as the others
xn6p0 allb okt vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND8 pull-up
xn6p1 allb okz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND8 pull-up
xn6p2 allb oyz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND8 pull-up
xn6p3 allb okk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND8 pull-up
xn6p4 allb oyk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND8 pull-up
xn6p5 allb okc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND8 pull-up
xn6p6 allb okh vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND8 pull-up
xn6p7 allb okv vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND8 pull-up, as the others
* timer: while allb is low a PMOS unit charges ct; allb high (a check lost) empties it at once
xts ts vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS unit ~2.5 uA
xtsw tc allb ts vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ charge switch, on while allb is low
xtrs tc allb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ reset switch, on while allb is high
xtc tc vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ timer cap ~0.25 pF: a unit current to the inverter threshold in ~0.1 us
xt1n tcb tc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter
xt1p tcb tc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter
xt2n set tcb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter: set high when the timer has run
xt2p set tcb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter
* supply detector: det rises once vdd is above 1.36 to 1.45 V (the four corners). Below it por holds
* the latch reset, because the latch powers up in either state (it came up set at vdd = 0.2 V).
xpu1 pu1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pull-up 1 of 3, gate near vss: three L = 2 against the sink set the trip
xpu2 pu2 enb pu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pull-up 2 of 3 (L = 2 each: the W = 0.42 long bins are bad at ss)
xpu3 det enb pu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pull-up 3 of 3; off with en low, so no current flows then
xpds det iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ sink 0.6 uA from the reference diode: Vtn below |Vtp|, so it wins at low vdd
xpi1 por det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter, minimum
xpi2 por det vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter, minimum
*
* latch: rdy = NOR(enb, qb, por), qb = NOR(set, rdy); en low or por resets it at once
xl1a qb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR(set, rdy) pull-down
xl1b qb rdy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR pull-down
xl1c ql1 set vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NOR pull-up, series
xl1d qb rdy ql1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NOR pull-up, series
xo0p on0 por vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NOR(enb, qb, por) pull-up, series, as the other two
xo1p on1 enb on0 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NOR pull-up, series
xo2p rdy qb on1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NOR pull-up, series
xo1n rdy enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR pull-down: rdy low at once with en
xo2n rdy qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR pull-down
xo3n rdy por vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ NOR pull-down, minimum as the other two
.ends bias
