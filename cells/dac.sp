* --------------------------------------------------------------------------------------------
* dac.sp: tail code DAC
* --------------------------------------------------------------------------------------------
* I_u is I(xpm) / 9, so it is rescaled with the multiplicity of the reference stack (xnr, xnrc)
* alone. vbn, vbp and vbpc are bus ports of the fixed port list and are not used inside.
* Areas and perimeters are in um, because the models set scale=1u: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt dac d0 d1 d2 d3 d4 d5 d6 d7 it2 it3 ita idac vbn vbnc vbp vbpc vdd vss
*
* --- reference: the bias sinks idac (2.5 uA) from a PMOS diode; a PMOS copy feeds 9 unit cells (diode-wired
*     low-voltage cascode: the units' V_DS is the same as in the binary cells) ---
xpd idac idac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS diode at 2.5 uA (unit law)
xpm vgd idac vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ PMOS copy 2.5 uA into the reference stack
xnr nr1 vgd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=9 mult=9  $ 9 units: I_u = I(xpm)/9 ~ 0.26 uA (this m and xnrc's set I_u)
xnrc vgd vbnc nr1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=9 mult=9  $ unit cascodes: gate vbnc holds the units' V_DS near 0.2 V
*
* --- binary cells. Unit: nfet W=0.5 L=4 (long: matching; 2 um2) at 0.26 uA under a W=0.42 L=1 cascode;
*     one instance per bit (m = 2^k units), so the MSBs and the rest are separate instances; steering
*     switches W=0.42 L=0.15 per unit. The base (56 units) is always on the output. ---
xub ub vgd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=56 mult=56  $ 56 units
xcb kb vbnc ub vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=56 mult=56  $ cascodes
xsob o vdd kb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=56 mult=56  $ switch to the output
xu0 u0 vgd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 1 units
xc0 k0 vbnc u0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cascodes
xso0 o d0 k0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch to the output
xsd0 vdd d0b k0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ switch to the dump: constant load on the reference
xi0p d0b d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter for the dump switch
xi0n d0b d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter for the dump switch
xu1 u1 vgd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2  $ 2 units
xc1 k1 vbnc u1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2  $ cascodes
xso1 o d1 k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2  $ switch to the output
xsd1 vdd d1b k1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 mult=2  $ switch to the dump: constant load on the reference
xi1p d1b d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter for the dump switch
xi1n d1b d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter for the dump switch
xu2 u2 vgd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4  $ 4 units
xc2 k2 vbnc u2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4  $ cascodes
xso2 o d2 k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4  $ switch to the output
xsd2 vdd d2b k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 mult=4  $ switch to the dump: constant load on the reference
xi2p d2b d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter for the dump switch
xi2n d2b d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter for the dump switch
xu3 u3 vgd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 mult=8  $ 8 units
xc3 k3 vbnc u3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8  $ cascodes
xso3 o d3 k3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8  $ switch to the output
xsd3 vdd d3b k3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8  $ switch to the dump: constant load on the reference
xi3p d3b d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter for the dump switch
xi3n d3b d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter for the dump switch
xu4 u4 vgd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 mult=16  $ 16 units
xc4 k4 vbnc u4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16  $ cascodes
xso4 o d4 k4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16  $ switch to the output
xsd4 vdd d4b k4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 mult=16  $ switch to the dump: constant load on the reference
xi4p d4b d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter for the dump switch
xi4n d4b d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter for the dump switch
xu5 u5 vgd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 mult=32  $ 32 units
xc5 k5 vbnc u5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32  $ cascodes
xso5 o d5 k5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32  $ switch to the output
xsd5 vdd d5b k5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 mult=32  $ switch to the dump: constant load on the reference
xi5p d5b d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter for the dump switch
xi5n d5b d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter for the dump switch
xu6 u6 vgd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=64 mult=64  $ 64 units
xc6 k6 vbnc u6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64  $ cascodes
xso6 o d6 k6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64  $ switch to the output
xsd6 vdd d6b k6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=64 mult=64  $ switch to the dump: constant load on the reference
xi6p d6b d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter for the dump switch
xi6n d6b d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter for the dump switch
xu7 u7 vgd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=128 mult=128  $ 128 units
xc7 k7 vbnc u7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128 mult=128  $ cascodes
xso7 o d7 k7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128 mult=128  $ switch to the output
xsd7 vdd d7b k7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128 mult=128  $ switch to the dump: constant load on the reference
xi7p d7b d7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter for the dump switch
xi7n d7b d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ inverter for the dump switch
*
* --- copy: the output sinks I_T from a PMOS diode (48 fingers W=4 L=1: |Vgs| <= 1.25 V at 78 uA, ss_cold,
*     leaving >= 0.4 V for the cells); a half-size copy feeds I_T/2 into an NMOS low-voltage cascode diode;
*     three copies of twice its size sink I_T each. The copies' cascode gate vbcc is their own, not the
*     vbnc bus: eight narrow diodes fed I_T/6 track the units' current over the codes, so the units sit at
*     0.12 to 0.18 V at ss_cold (code 64 to 255) and the OTA tails keep their headroom (design review R1). ---
xpo o o vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=48 mult=48  $ output diode
xpc vgc o vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=24 mult=24  $ copy I_T/2
xpcb vbcc o vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8  $ 8 fingers: I_T/6 into the cascode bias (one finger, I_T/48, charged vbcc too slowly at start-up)
xncb vbcc vbcc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 mult=8  $ cascode bias diode, 8 fingers at the one-finger density: vbcc 0.80 to 0.91 V at ss_cold, code 64 to 255 (vbnc 0.93 V held the units at 0.19 V)
xnd nd1 vgc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16  $ copy diode: 16 units W=4 L=2, 2.5 uA each at code 255 (W=2 left the knee 20 to 25 mV higher)
xndc vgc vbcc nd1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16  $ its cascodes W=4 L=0.5 at vbcc, as the copies'
xit2b it2s vgc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32  $ it2: 32 units, I_T (separate instance per copy: the copies match)
xit2c it2 vbcc it2s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32  $ wide-swing cascode, W=4 for a low V_DS: unit V_DS 0.12 to 0.18 V at ss_cold
xit3b it3s vgc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32  $ it3: 32 units, I_T (separate instance per copy: the copies match)
xit3c it3 vbcc it3s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32  $ wide-swing cascode, W=4 for a low V_DS: unit V_DS 0.12 to 0.18 V at ss_cold
xitab itas vgc vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32  $ ita: 32 units, I_T (separate instance per copy: the copies match)
xitac ita vbcc itas vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=32 mult=32  $ wide-swing cascode, W=4 for a low V_DS: unit V_DS 0.12 to 0.18 V at ss_cold
.ends dac
