# Design failures

Each failure met while designing lahqo: what failed, its cause, the fix. Newest last within each
block. Figures name the bench that showed them.

## bias

- **A wide device is not N unit devices in this kit.** nfet W=8 L=2 carried 11.7 uA where four
  W=2 L=2 instances carried 9.87 uA (+19 %, the kit's width binning), giving iamp 11 uA, a 19 mV
  vcm offset and a low vz (benches/bias.sp at tt). Fix: every ratioed current is built from the
  same finger width, as separate instances or `m` of the unit.
- **vcm sat at 1.27 V for microseconds after enable.** While en was low vcm floated and leakage
  took it to about 1.48 V; the 10 uA class-A sink then discharged the decoupling slowly. Fix: vcm
  is pulled to vss while en is low, and the PMOS output charges it on enable.
- **The vz buffer rang with +5 uA injected.** Its output device fell to about 2 uA, its gm
  dropped, and with the load capacitance the second pole came too low. Fix: four unit sinks with
  a matching x4 output, Miller capacitor from 1.8 to 2.6 pF.
- **The vbp slew boost burned about 9 uA at tt.** One long NMOS diode still conducted at
  vbp = 0.6 V. Fix: two stacked diodes, off below about 1 V.
- **rdy never rose at ff_cold.** The uncascoded 0.9x reference, at high V_DS, carried more than
  the cascoded replica. Fix: ratio 0.8 at the reference's V_DS, which trips near 90 % of the
  cascoded unit.

## dac

- **The DAC seemed not to settle at the ss corners** (false 4 % jumps in the source current of
  benches/dac.sp). Cause: trapezoidal integration ringing on a voltage source's current. Fix:
  `option method=gear` for the settling transient of that bench.

## zcd

- **The input lost regulation** (the node ran to 0.36 V and 1.45 V, benches/zcd.sp at tt). Cause:
  a PMOS unit on vbp under its vbpc cascode gives 1.85 uA, not 2.5 uA, so the five-unit bias was
  9.2 uA, under the 10 uA input peak. Fix: eight units (14.8 uA).
- **It drew 25 to 39 uA with en low.** The floating input turned one pair device on, and current
  ran from the load through the pair into the gate clamp. Fix: a PMOS switch opens the load's
  supply instead of a pull-up.
- **Delay asymmetry** (17 ns against 9 ns, duty 46 %). Cause: the wide PMOS copy cascode added
  charge at the comparison node on falling edges. Fix: a narrow cascode (W = 4 um).

## ampl

- **Mirror ratios scaled by W are badly wrong for pfet_01v8 in weak inversion** (at tt, L = 2 um,
  against a W = 8 um diode at 1.27 uA: a W = 1 copy gave 0.32x, W = 2 0.41x, W = 4 0.61x); narrow
  nfets too (a W = 2 copy of a W = 16 diode gave 0.087x, not 0.125x). Fix: matched ratios from
  equal-width separate instances.
- **The rectifier's average was 49 % low at tt and 63 % at ss_cold** (benches/ampl.sp, first
  cut), so the loop settled at 14.3 uA internal instead of 10 uA. Cause: the half-wave diode node
  swung from 0.7 V to 1.6 V at every zero crossing; the charge it lost each crossing was as large
  as the charge of half a cycle of the rectified current. Fix: the two halves meet at a node
  held in conduction by a small standing current (an NMOS diode for one half, an NMOS common gate
  for the other, about 0.16 uA each at zero signal), so it moves about 0.2 V and loses no charge
  at the crossings; the settled amplitude is then 9.76 to 10.08 uA internal over the four corners
  (benches/ampl.sp, second cut).
- **Copy gain 5 % low.** The input device sat at vcm while its copy sat near 0.5 V; channel-length
  modulation at L = 1 um. Fix: both cascoded on vbnc.
- **The common gate conducted backwards at ss_cold (-10 %).** A shared PMOS diode sat at 0.56 V,
  below the other half's node at 0.69 V. Fix: a diode of its own for each common gate.
- **Reference 7 % high after re-fingering** (8 % low in the first cut). Weak-inversion DIBL: diode
  at 0.45 V, copy at 0.85 V. Fix: diode and copy both cascoded.
- **Rectifier -7 % at 9 MHz and 12 % loop ripple at ss_cold** with longer devices (diode L = 2,
  PMOS diodes W = 8 L = 4): the nodes became too slow. Fix: diode L = 1 um, PMOS W = 4 L = 2.
- **Halving the standing current cut the static error but cost 3 % at 9 MHz** (ss_cold): a smaller
  standing current makes the node slower at the crossings. Kept at 0.16 uA.
- **Soft start began near 0 %, giving 50 to 85 % overshoot at ss_cold** (envelope model of
  benches/ampl.sp): the preset current could not charge the 2.9 pF ramp capacitor before rdy; a
  28 nA preset made it worse (420 %). Fix: 2.7 uA into a W = 30 um replica until rdy.
- **The ramp preset set by a width ratio was off by a large factor**: the narrow (W = 0.42 um)
  ramp device does not scale with W. Fix: replica width set by simulation; the preset still
  varies from 11 to 15 % over the corners.

## cdta

- **Single-device 2x copies and W-scaled sources were 5 to 15 % off** (a W = 64 L = 2 PMOS gave
  32 uA, not 40; a W = 16 L = 2 NMOS 22.3 uA, not 20; the 2x outputs then carried -6.6 uA of DC).
  Cause: the narrow-width effect. Fix: separate unit instances.
- **The CDU common gate's gate sat at 1.65 V at tt**, body effect with its source at vcm. Fix:
  W 10 -> 30 um at L = 0.15 um; at ss_cold the input amplifier's load is still near triode
  (p 23 mV below vcm, |Zin| 0.82 kOhm, benches/cdta.sp).
- **The bench read the OTA's phase wrong** (0.70 deg at tt, -2.9 at ff_cold, against 1.60 and 1.40
  alone): AC sources in several instances at once coupled through the bias nodes. Fix: one
  excitation per AC run.
- **Excess phase 5.8 deg round the loop** (first cut, benches/cdta.sp at tt), 2.6 deg in the
  unshared io1 path, which alone nearly used the 3 deg row; it also pulled the amplitude loop's
  equilibrium below -10 %. Cause: large PMOS nodes (the CDU's y node, the OTA's diode nodes with six
  W = 12 L = 0.35 units) and a second mirror on half of each output. Fix: W = 6 L = 0.18 PMOS and
  W = 4 L = 0.25 NMOS mirror units with their own cascodes (which also took the -1 uA output
  offsets out), a 55 fF feed-forward capacitor to one pair's source, a smaller y node; and node 2
  fed through CDU3's p input (no mirror). Loop 2.2 deg, unshared path 0.97 deg at tt.
- **gz 0.89 uS at ss_cold and 1.04 uS at ss_hot** with short CDU common gates (W = 8 or 32,
  L = 0.25): too little gm ro, and at ss_hot the common gate left saturation at the top of the z
  swing. Fix: W = 24 L = 0.35 (0.45 uS at ss_hot).
- **A limit cycle at 1.85 MHz** when the oscillator ran without amplitude control (three CDTAs and
  ideal tails at 0.95 I_T): the OTA outputs can give up to I_T, a CDU input absorbs only +-20 uA, and
  the loop locked into a relaxation cycle. Fix: none in the CDU; the amplitude loop and the held
  start keep the loop away from it.
- **HD2 of -21 dBc on io1 in the whole oscillator** (first integration at tt). The OTA alone with
  an ideal tail gave HD2 of -30.6 dBc at 66 mV peak: the tail splitters had their gates on ref, so
  the z node's single-ended swing (a common-mode swing of half of it) moved their triode
  conductance and with it the split between the doublet's pairs. Fix: each splitter is two halves,
  gates on in and on ref (-56 dBc alone).

## top

- **vz latched at 1.67 V during start-up** (whole oscillator at tt): with the tails on while the
  nodes were held, node 2's hold and the OTA reference vz formed a positive loop (vz up, OTA2 into
  p3, CDU3 into node 2, vz up) that the vz buffer, sinking only 7 uA, could not break; rdy never
  rose. Fix: the three tails are open until rdy (switches in the top).
- **A 79 uA spike on io1 at the release**: closed at once, the tail switches let the open copies'
  collapsed outputs pull the tail nodes down. Fix: the switches' gate rises over about 100 ns.
- **The OTA tail sat at 0.22 to 0.24 V, below the DAC sink's knee** (whole oscillator at tt), with
  VZ at 1.077 V. Fix: VZ raised by 75 mV (the bias replica's source lifted), tail at 0.29 V.
- **HD2 of -28 dBc remained after the splitter fix**: vz carried 1.8 mV at 2f, coupled from the
  three OTAs' reference-side gates, and entered every OTA as an input error. A 10 pF decoupling
  made it worse: the vz follower's output is inductive (about 110 uH) and resonated at 4.7 MHz,
  putting 5.3 mV at f on vz and a 4.6 deg quadrature error. Fix: 41 pF of nfet gate capacitance,
  which puts the resonance near 2.3 MHz (THD -47 dBc, quadrature error 1.3 deg at tt). Cost: enable
  to rdy grew from 1.35 to about 2 us (open: the t_rdy row).
- **The start reached about 17 uA on io1 at the release and then overshot by 12 %**: the OTAs'
  turn-on transients, released together with the nodes, kicked the loop far beyond the 30 mV kick.
  Fix: the nodes and the amplitude loop are released about 0.5 us after the tails close (rel), and
  the soft-start ramp is slower (4.4 pF, was 2.9 pF).
- **rdy never rose in some mismatch samples** (phase bench, first sign-off run: 3 of the first 5
  samples dead). In sample 3 the vzk follower oscillated (vzk swinging 1.0 to 1.29 V with a period of
  microseconds), so its window check never passed. Cause: the hold gates had been widened to
  W = 4 + 16 um for a stiffer hold, which took away the few kOhm that isolate the followers from the
  4.6 pF loop capacitors. Fix: back to W = 2 + 4 um; sample 3 then reaches rdy at 3.0 us.
