* --------------------------------------------------------------------------------------------
* servo.sp: slow DC servo of a loop node
* --------------------------------------------------------------------------------------------
* The actuator pair's reference gate is vz, not vcm, so its tail keeps headroom at 1.7 V. The
* servo's corner is gm_int gm_act / (cs Gm), with Gm that of the OTA closing the node's loop.
.subckt servo sp sn out rel relb acq vz vbn vdd vss ltail=12 wcap=32 ntail=4

* ---- integrator ----
* pair in weak inversion, W L large for a small offset (sigma about 1.3 mV)
xa1 da sp ta vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa2 vs sn ta vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror load
xla da da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb vs da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* tail of tens of nA from the vbn unit law (W=2 L=2 at 2.5 uA): it sets gm_int, so the corner.
* Two devices of ltail/2 in series: the kit's W = 0.42 L = 20 um bin has a negative Pclm at ss
* and the oscillator's operating point failed there with one (doc/failures.md)
xta ta vbn tm vss sky130_fd_pr__nfet_01v8 w=0.42 l={ltail/2} ad=0.12 as=0.12 pd=1.42 ps=1.42
xtm tm vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={ltail/2} ad=0.12 as=0.12 pd=1.42 ps=1.42
xcs vs vss sky130_fd_pr__cap_mim_m3_1 w={wcap} l={wcap}
* acquisition: for about 2 us after the release acq adds a tail of ten times the slow one
* (L = ltail / 10), so the servo acquires the node DC at ten times its corner and then holds it.
* At the slow corner alone the node DC took 10 to 20 us to settle and the envelope drifted with it.
xtf ta vbn tf vss sky130_fd_pr__nfet_01v8 w=0.42 l={ltail/10} ad=0.12 as=0.12 pd=1.42 ps=1.42
xsf tf acq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* preset to the balance point until release: a transmission gate, since vz is too high for an
* nfet alone (with one, vs ran off during the hold and kicked io1 to -25 uA at the release).
* W = 2 + 4 um: vs must follow vz's 0.35 V step at rdy within the 0.5 us to rel across up to
* 6.7 pF; with W = 0.84 + 0.84 um vs was still 0.17 V low at ss_cold when the holds needed it, and
* the unbalanced actuator put its whole range on the held node
xps vs relb vz vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsp vs rel vz vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- actuator, +-2.5 uA a unit of tail ----
* W/L = 1/2 keeps gm_act near 38 uS at 5 uA a side
xb1 db vz tb vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2 out vs tb vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlc db db vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld out db vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail: ntail vbn units of 2.5 uA set the range; their mismatch does not matter, so one device
xtb tb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 m={ntail} mult={ntail} ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends servo
