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

- **rdy never rose in some mismatch samples** (second release). The window checks of about
  +-4 mV were narrower than the follower and check-pair offsets (sigma 2 to 5 mV, from a 40-sample
  bias bench run and DC sweeps of the check pairs alone). Fix: three-to-one unit check pairs (about
  +-56 mV, 10 to 15 sigma) and four instances of every device of the tail-mirror check (7 sigma).
- **The bias bench passed t_rdy when rdy never rose.** A default of zero stood in for the failed
  measure and gave t_rdy_us = -0.505. Fix: the default is gone, so the run fails.
- **The vz and vzk followers had 33 and 21 deg of phase margin at tt** (bench stability). The
  two-stage followers drove the 41 pF and the held nodes through a damping pfet. Fix: single-stage
  followers whose load is their compensation, each with a start boost; vz, the node-2 hold (vzh)
  and vzk each get their own follower, because one follower for vz and the hold let the held node's
  4 uA move vz in a loop of gain near one; the vzk tail went from 5 to 10 uA (no unity crossing
  with the nodes held).
- **The vz replica's shunt loop had loop gain above one up to 10 GHz.** Fix: 0.5 pF from y to s;
  a capacitor from y to vss instead delayed the start and sent vzi to 1.7 V at ss_cold.
- **rdy rose with the supply when en was tied high** (bench ramp). The rdy latch had no power-on
  reset and came up set at vdd = 0.2 V, so the held nodes were released before vz was valid. A
  reset alone was not enough, because the check pairs pass falsely on a low supply: its diode
  side runs out of V_DS, the mirror gives nothing and the output reads as a pass (okz passed with
  vz 100 mV low below vdd = 1.52 to 1.56 V). Fix: a supply detector (trip 1.36 to 1.45 V) holds the
  latch reset, and a check of the pairs' own headroom (okv, which fails when starved) holds allb
  high below 1.58 to 1.62 V. rdy now rises at vdd = 1.59 V at tt and 1.66 V at ss_cold, with vz
  within the okz window.

- **A 24 uA spike on io2 as the tails came in at ss_hot** (phase bench; the start-time figure
  read it as t90 = 1.3 us). vz still lagged vzi by 30 mV when rdy rose, and the kick follower
  built vzk from vzi, so node 1 was held 72 mV above vz, not 30. Fix: the kick follower takes vz
  as its input; the spike fell to 16 uA and rdy kept its time. The node-2 follower stays on vzi,
  because from vz it held rdy back to 1.41 us at ss_hot.

- **The oscillator never started in one mismatch sample** (phase bench at tt, seed 6 of 12). vzk
  sat 91 mV above vz, outside the okk window, so rdy never rose. The held nodes collect a DC error
  current from the current-copy mismatch of the CDUs and OTAs (node 1 from -12.9 to +11.6 uA over
  the offset bench's 40 samples, node 2 from -5.9 to +8.3 uA), and the 10 uA single-stage
  followers have about 7 kOhm of output resistance. Without a load the bias bench showed vzk - vz
  = 25.8 +- 1.7 mV, and at +-5 uA vzk moved by 50 to 60 mV. Fix: while the nodes are held, ak
  and ah take about 180 uA more tail through a switch, with pairs of 20 W = 8 L = 1 units and
  wider mirrors. The new held-load figures of the bias bench (vzk_load_mv, vzh_load_mv, +-15 uA)
  are 7.2 to 9.0 mV over the four corners. Before the fix the 10 uA followers could not carry
  15 uA at all (1110 and 1826 mV at tt).
- **The first hold tail was a third of its design value** (bias bench at tt). Ten W = 2 L = 0.5
  units at vbn carried 41 uA, not the 120 uA that scaling the L = 2 unit predicts, and vzk moved
  by 29.5 mV at +-15 uA. Fix: 45 units (about 180 uA).
- **The hold pair ran out of V_DS at ss_cold** (bias bench). At the hold tail the W = 16 L = 1
  mirror diode sat at 0.41 V, only 50 mV above the pair's tail node, so the input device was in
  triode and vzk held only 11 mV above vz. Fix: a W = 16 L = 0.5 mirror of 12 units, whose diode
  sits at 0.55 V.
- **An L = 2 hold pair was in moderate inversion** (bias bench). Ten W = 8 L = 2 units at 90 uA
  a side moved vzk by 10.0 to 11.8 mV and vzh by 10.4 to 13.0 mV at +-15 uA. Fix: 20 W = 8 L = 1
  units a side. The shorter pair lowers the kick when not held (vzk - vz 20.7 mV at tt against
  28.9 before); held, it is 24.6 mV at tt.
- **The large hold pairs made vzk and vzh loops look unstable** (stability bench at tt: vzk_held
  -18.8 deg, and no unity crossing in the vzk and vzh run loops). The feedback device's 160 um2 gate
  coupled the probe straight into the 0.5 pF output, and the loop gain stayed above one up to
  1 GHz. Fix: 5 pF of gate capacitance more on each output (W = 20 L = 3, ten fingers), with the
  least margin of the six follower loops 89.6 deg at tt.

## dac

- **The DAC seemed not to settle at the ss corners** (false 4 % jumps in the source current of
  benches/dac.sp). Cause: trapezoidal integration ringing on a voltage source's current. Fix:
  `option method=gear` for the settling transient of that bench.
- **The OTA tail sat only 6.3 mV above the tail sink's knee at ss_cold** (benches/cdta.sp, run
  C4). Cause: the copies' cascodes took their gate from the vbnc bus, which held the W = 2 L = 2
  units at 0.19 V (ss_cold) and 0.27 V (ss_hot) at code 64, more than they need, and the narrow
  cascodes added their own V_DSsat. The 1 % knee through the tail switch was 0.183 V at code 64
  and 0.210 V at code 255 at ss_cold, 0.245 V and 0.280 V at ss_hot. The cdta bench's model sink,
  at a fixed 0.8 um per uA, read 0.205 V at 31 uA, 22 mV worse than the DAC itself. Fix: units and
  cascodes at W = 4, and a cascode gate of their own from a W = 0.42 L = 2.5 diode fed I_T/48, so
  it follows the units' current over the codes. The knee fell to 0.151 V at 31 uA and 0.182 V at
  81 uA at ss_cold (0.193 V and 0.239 V at ss_hot), and the bench's model sink now copies the DAC.
  The margin is 60.1 mV at ss_cold.
- **The copies differed by 1.21 % at ff_cold** (benches/dac.sp, first cut of the fix above, bias
  diode L = 2). At code 0 the units' V_DS fell to about 70 mV, close enough to triode that ita at
  0.8 V and it2 at 0.3 V no longer carried the same current. Fix: the bias diode at L = 2.5, which
  gives 0.86 % at ff_cold and costs 4 to 8 mV of knee.
- **The code-255 tail is still about 50 mV short at ss_hot** (benches/cdta.sp, -49.4 mV against
  50 mV), still open. A cascoded sink needs about 8 U_T at a 1 % criterion, some 0.24 V at 85 C, while
  the OTA tail runs at 0.19 V there (vz 1.208 V less the pair's V_GS and the splitter's drop at
  81 uA). The DAC cannot close this gap. The tail node has to rise at code 255 (vz in the bias
  cell, or the OTA's splitter and pair). Fixed in the OTA (## cdta): 64.0 mV at ss_hot, run
  g1_k2_ssh.
- **The tails reached 2.5 times their current just as the loop was released** (phase bench at
  ff_cold, its deck run again to 4 us with the DAC's nodes saved). The copies' cascode gate vbcc,
  a single W = 0.42 diode fed I_T/48 (0.7 uA at code 70), charges the cascode gates of 112 units
  and was still at 0.46 to 0.66 V, against 0.74 V settled, when the DAC's output came up. The
  copy diode then drove vgc to 1.15 V (0.64 V settled) to push its current through a starved
  cascode, and when vbcc caught up the three copies carried 79 to 83 uA for about 0.2 us. The
  release fell inside that pulse, and io1 jumped to 26 uA within a cycle (38 uA with the smaller
  ci below): that jump was the start overshoot at ff_cold (18.7 % in the phase bench at code
  70). Fix: eight fingers of the bias diode fed I_T/6 (8 of the 48 output fingers), at the same
  current density and so the same vbcc. The phase bench's overshoot fell to 11.8 % at ff_cold
  and 4.5 % at tt (runs v8_ff_cold and v8_tt); it costs 7/48 I_T, about 5 uA at code 70.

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

- **A large state outside the amplitude loop** (bench recover at tt). With delta forced to +10 %
  for 10 us, io1 grew to 69 uA at 3.1 MHz and stayed there with the loop railed at delta = -20 %:
  the CDU inputs clip at +-20 uA for gm1's and gm2's paths alike, so the delta ratio no longer damps
  the swing. Fix: while vint sits past the top of its range (about 1.4 V) tail 1 is cut to zero;
  the swing dies and the loop takes over again. The first cut of that clamp referred its trip
  device to vcm, so its output fell only to vcm and never switched the inverter; the inverter now
  switches near 1.2 V.
- **The rectifier inputs' loops had 41 to 43 deg of margin** (bench stability, ff_cold and tt,
  with the wire loads on pk_p and pk_n). A Miller cap of 130 fF gave 53 deg but read the rectifier
  3.3 % low, and 100 fF gave 42 deg and 3.1 %; both miss a row, so the 75 fF stays and the row is
  pending.
- **A DC-rejecting rectifier did not beat the plain one in the oscillator** (phase bench, tt, 20
  mismatch samples each, run on branch h1 and not merged). Each half got a servo (about 0.26 MHz)
  that moved the pin's bias fingers until the pin's DC was carried by the bias. The block bench
  read within 0.3 % with +-7 uA of DC, and in the oscillator no sample died with the loop at its
  floor, as three of the plain detector's did. But both gave a figure in 10 of 20 samples: with
  the servo six samples fell into the large state (60 to 90 uA within 1.5 us of the release,
  delta at its floor) against three, and the settled amplitude spread lower (16.7 to 20.7 uA).
  Slowing the servo to 40 kHz changed seven of ten outcomes not at all and raised the start
  overshoot. In samples where the loop was locked io1 still drifted 10 % as the node DCs
  settled, so part of the drift lies outside the detector. Not fixed: the plain rectifier stays.
- **A nulling resistor in series with the rectifier input's Miller cap gave erratic margins**
  (bench stability, rectifier loops alone, third attempt at loop_stability). Without it the loops
  had 31.5 deg at ff_cold, 37.8 at tt, 40.1 at ss_cold and 42.9 at ss_hot. An NMOS in triode
  (gate at vdd) of W = 0.42 L = 1 um gave 44.3, 59.2, 58.3 and 73.5 deg; L = 1.2 um gave 46.4,
  61.9, 6.3 and 71.1; L = 1.5 um 49.1, 64.3, 16.9 and 24.6; W = 0.84 L = 1 um 38.0, 48.8, 61.2
  and 59.9. The triode resistance moves about five times between ff_cold and ss_cold, and at the
  slow corners the loop crossed near 100 MHz, where the resistor had already cut the cap off. Not
  kept: a nulling resistor that tracks 1/gm of m1 is the next candidate.
- **The rectifier read 3.1 % high at tt and -0.25 % at ss_cold** (benches/ampl.sp, run C4).
  Probing each half showed the mn copy into qd reading 2.7 % high at tt and ss_hot and 1.3 % low
  at ss_cold. The copy's drain sat at qd (0.59 to 0.83 V) while mn's drain swung with n (0.35 to
  0.69 V). Fix: mn and its copy each get a cascode on vbnc, so both drains sit at the same level;
  the copy then matches mn within 0.05 % and the rectifier reads 0.9 to 2.1 % high. The rest is
  the class-AB standing term and is left as it is.
- **delta_max was 7.9 % at ss_cold and 10.0 % at ss_hot** (benches/ampl.sp, run C4). The four
  tail-1 outputs sat at 0.35 V while the dn diode sat at its Vgs (0.66 to 0.71 V), and lost 3.4 to
  4.3 % (L = 2 lost nearly as much). The dn copy of ita was a W = 11.52 device against a W = 40
  diode behind a source switch, and gave 0.2816 to 0.2905 I_T over the corners. Fix: ita and its
  copies from equal W = 2 fingers with the switches on the drain side, and the dn diode cascoded on
  vbnc so that its V_DS is 0.19 to 0.31 V. The range is wider (tail 0.093 I_T), so rz and ci were
  scaled to keep the loop's crossing and zero. A cascode gate on vgk matched the V_DS better (0.29
  to 0.44 V) but made the closed-loop run of the bench 17 times slower at tt and was not kept.
- **Start overshoot rose with the wider delta range** (bench phase). With the ampl changes above
  the oscillator's overshoot went from 12.1 to 16.7 % at ff_cold and from 5.4 to 6.1 % at tt, and
  the block bench's from 7.2 to 11.9 % at ss_cold, although rz was cut by the slope's 20 %. The
  settled amplitude at ff_cold rose only from 18.86 to 18.97 uA (row 19 to 21 uA). Not fixed.
- **Code 255 gave 1.69 MHz at ss_cold, 5.68 MHz at ff_cold and no settled figure at ss_hot**
  (benches/range.sp, run C4), still open. Cause: the amplitude loop does not hold the
  amplitude at code 255. The DAC is not the cause, because tails 2 and 3 carry 79.5 of 81 uA at
  ss_cold and their full 83 uA at ss_hot. At ss_cold the oscillator runs at 9.2 MHz and needs
  delta near -15 % (it1 64 to 72 uA), close to the -20 % floor. The loop hunts (io1 peak 15 to
  34 uA from one microsecond to the next) and at 13 us escapes into the large state (io1 137 uA
  peak), whose slow cycle gives the 1.69 MHz. At ff_cold the start overshoots into the same state
  within 3 us (io1 125 uA peak, 5.3 MHz). At ss_hot (7.5 MHz) it hunts between 9 and 25 uA and never
  settles. In the large state tail 1 still carries 58 uA (ss_cold, vint 1.68 V) and 12 to 15 uA
  (ff_cold, vint 1.88 V), so the large-state clamp does not cut gm1 there. These figures come from
  the range deck at code 255 with the tail currents probed, 20 us at each corner.
  With the DAC's new copies (range bench, runs range_ssc1, range_ffc1 and range_ssh1) code 255
  still falls into the large state at ss_cold (1.681 MHz) and ff_cold (115 uA peak at 5.68 MHz,
  now rejected by the settling check), and at ss_hot the hunting dies out after about 38 us at
  7.663 MHz.
- **The amplitude loop overshot a reference step by 34 % at tt** (bench refstep, run vr_tt, after
  ci went to 3.5 pF; limit 25 %). The envelope reached its new level within 0.5 us and overshot
  it, then crept up for over 10 us. ci at 5 pF gave 31.6 % (run x5_rs_tt) and rz at L = 6 um
  24.5 % (run rz_rs_tt); cp from 0.4 to 0.2 pF, which moves the ripple pole from about 0.5 to
  1 MHz, gave 17.8 % at tt, 19.2 % at ff_cold and 51.6 % at ss_cold against 56.6 % (runs cp_*,
  vr_ssc), and the phase bench's start overshoot 1.2 % at ss_cold. Fix: cp 0.2 pF; the ripple
  rises from 1.1 to 2.0 % at ss_cold (bench ampl). With cp at 0.2 pF, rz at L = 6 um gave
  14.2 % at tt, 17.1 % at ff_cold and 39.8 % at ss_cold, and the start overshoot 0.74 % at
  ss_cold and 0.65 % at ff_cold (runs rc_*); L = 4 um gave 29.0 % at ss_cold but 21.8 % at
  ff_cold and 8.7 % start overshoot there (runs r4_*). Fix: rz at L = 6 um. ss_cold still
  misses: a smaller rz suits the slow corner and a larger one ff_cold.
- **No step figure at ss_hot: the envelope creeps for some 20 us after the start** (bench
  refstep, runs vr_ssh and rc_ss_hot: 18.0 to 19.0 uA between 13 and 24 us). The soft start's
  series device runs in weak inversion, so the reference leaves the ramp for the target over
  several n U_T of the 11 mV/us ramp. A ramp capacitor of 2.2 pF instead of 4.4 pF gave 3.0 %
  at ss_hot, settled, but a start overshoot of 30.7 % at ff_cold and 7.1 % at tt (runs
  cr_rs_ssh, cr_ph). Not fixed: the ramp stays at 4.4 pF; a ramp that speeds up once the
  oscillation has started is the next candidate.
- **Every m = N instance drew the mismatch of a single finger** (mirror decks at tt: a W = 4 L = 2
  nfet at m = 16 spread 1.82 % over 40 seeds, one finger 1.54 %, m = 16 with mult = 16 0.33 %).
  The kit divides its mismatch term by sqrt(l w mult), and mult is the kit device's own
  parameter, not the instance multiplier. The detector's error against its reference spread with
  a sigma of 5.7 % over 30 samples (-10.4 to +14.5 %), partly from that: m1, qk, qd and the
  reference diodes drew single-finger errors. Fix: mult = N beside every m = N in the undrawn
  cells, and the reference's PMOS fingers at W = 8 L = 4 (four times the area at the same W/L,
  so iref_amp stays near 0.67 V; copy sigma 2.7 to 1.4 %). With the fingers as separate
  instances instead (branch hr, a fast deck of the bench's open-loop run, same draws as the
  bench's samples), the spread fell to 4.2 % (16 samples, -5.2 to +11.4 %); what remains is
  mostly m1's quarter copy and the 1:1 mn copy (about 2.3 and 2.1 %, mirror-deck estimates),
  whose nodes hold the input loop's margin and n's speed. In the phase bench the settled
  amplitude then spread from 17.6 to 22.2 uA over 10 of 12 samples, against 17.1 to 23.1 uA
  (runs m_mm and f_mm): the drawn OTA and CDU, which were already extracted finger by finger,
  carry most of the spread.
- **32-finger qk and qd diodes with two output fingers made the start overshoot 37 % at ss_cold**
  (branch hr, run hr_v1_ss_cold, against 13.7 %; 19.6 % against 11.2 % at ff_cold). Their copies
  spread less (4.1 to 3.1 %), but the diode nodes carried twice the capacitance and lagged at the
  start's low currents (inferred; the diode currents were not probed). Not kept.
- **A longer target diode (L = 8 or 4 um) raised the start overshoot** (closed-loop run of the
  ampl bench, ss models at -40 C and 1.8 V: 5.7 % at L = 2, 9.9 % at L = 8, 7.7 % at L = 4). Its
  32 fingers at 28 nA each charge g1 slowly, so the target still rose while the soft start ran.
  Not kept.
- **The 9 MHz run of the ampl bench took over 10 minutes at tt and ss_hot** (branch hr, and run
  p_ampl on the main line, still running after 12 minutes), against under a minute at ss_cold and
  ff_cold. Counted with ngspice's rusage on its first 300 ns: 108922 Newton iterations for 3102
  points at 1 ns steps, 988 for 197 at 2 ns; with the large-state clamp's switch removed, 1309.
  After the uic start the clamp's sense node qbd and its comparator node kn carry almost no
  current until the steering tail is up; with the target at 31 fingers the 46 us run at ff_cold
  stalled the same way (run q_ampl). Fix: every node of the bench 1 TOhm to ground (ngspice's
  rshunt; 1343 iterations for the same 300 ns) and 2 ns steps in the 9 MHz run, as in the 2.5
  MHz run. The detector's spread stays judged in the oscillator (row phase_amp).
- **Row amplitude_loop_step: 34.7 % at ss_cold and no settled record at ss_hot** (bench refstep,
  run C5). Three attempts, none kept: each breaks a row that C5 meets. The cell stays as in C5.
  Attempt 1: the ramp's end. The ss_hot deck of run g2_base, rerun by hand with the ramp nodes
  saved (g2_scr/base2_ssh), showed that the series device stops limiting by 16 us, but the target
  copy's cascode stays in triode until y passes g1s (0.34 V), and the copy's current still rose
  from 202 to 207 nA between 16 and 22 us as y followed rn up. A replica of xmr now sinks against
  one reference finger (0.909 uA, 4.4 times the target) and, once it carries more, pulls rn to vdd
  through xpc2; the two latch. With a plain switch the step gave 3.1 % at ss_hot (settled), 13.9 %
  at ff_cold, 21.4 % at tt and 35.7 % at ss_cold (runs g2_a1_rs_*). Two reference fingers tripped
  only at 21 us at ss_hot, and two replicas against one finger gave a 7.7 % bump at the trip there
  (hand reruns g2_scr/a1_ssh and a1b_ssh). At ss_cold the envelope jumped 8.3 % above its settled
  level at the trip, against 0.5 % at the end of the C5 netlist's ramp (g2_scr/a1_ssc, base_ssc).
  y and ys are charged from vint through xmr when rn jumps: xmr's current rose to 210 nA against
  202 nA settled, and vint dipped 7 mV (g2_scr/a3_ss_cold). Fix: after the trip rn is charged by
  about 0.6 uA (0.14 V/us at ss_cold) from a vbp source; 2.5 uA still left a 4.3 % bump
  (g2_scr/a3b_ss_cold). With that ramp end and rz as in C5 the step gave 2.6 % at ss_hot, 18.8 %
  at ff_cold, 21.3 % at tt and 35.2 % at ss_cold (runs g2_e_rs_*). The phase bench's start
  overshoot rose to 2.2, 3.1, 1.1 and 0.9 % at ff_cold, ss_cold, tt and ss_hot (runs g2_e_ph_*),
  against 0.62 % for the C5 netlist at ff_cold (g2_scr/phorig_ff_cold). Benches ampl (ss_cold,
  ff_cold) and reenable (all four corners) met their rows (runs g2_e_ampl_* and g2_e_re_*). But
  bench recover at ss_cold gave no settled record: after the release io1 swung between about 5 and
  63 uA until the end of the run (run g2_e_rec_ss_cold), where the C5 netlist settles in 13.0 us
  (g2_scr/recorig_ss_cold). The plain switch fails the same way (g2_scr/reca1_ss_cold). Not kept,
  because it breaks row recover_time.
  Attempt 2: rz biased from a replica. With its gate at vdd, rz sits near threshold at ss_cold
  (vint 0.87 V against vdd 1.7 V): 1.42 MOhm there and 287 kOhm at ff_cold for L = 6 (op deck
  g2_scr/dc/rzh.sp, vint 30 mV above vdd/2). A W = 4 L = 1 rz had its gate held one replica Vgs
  above a follower copy of vint, with 2.5 uA in 25, 18 or 12 replica fingers. ss_cold fell to
  15.6, 16.4 and 17.0 %, but ff_cold rose to 27.7, 23.2 and 28.9 %, with a start peak 17 % above
  the settled level for 12 fingers (hand reruns g2_scr/a2_*, a2b_* and a2c_*, with attempt 1). At
  ff_cold the largest cycle comes within 1 us of the step. A larger proportional term pulls back
  sooner the jump that the step gives at once through the bias currents (inferred, not probed), so
  ff_cold needs the larger rz. Not kept.
  Attempt 3: both in parallel, with attempt 1. The triode part at L = 10 keeps ff_cold's
  proportional term, and a W = 1 L = 1 weak-inversion part on 36 replica fingers sets the floor at
  ss_cold: rz 254, 357, 447 and 473 kOhm at ff_cold, tt, ss_cold and ss_hot, against 287, 497,
  1420 and 857 kOhm (op deck g2_scr/dc/rzh36.sp). The step gave 21.8 % at ss_cold, 22.7 % at
  ff_cold, 21.7 % at tt and 2.4 % at ss_hot (runs g2_f_rs_*). With 40 fingers it gave 22.3 to 24.4
  % at ss_cold and 18.4 % at ff_cold, with 32 fingers 19.3 and 28.6 % (runs g2_a3_rs_*,
  g2_scr/a3c_ss_cold, a3d_*). The phase bench's start overshoot was 3.3 % at ff_cold (run
  g2_f_ph_ff_cold) against 0.62 % for the C5 netlist (g2_scr/phorig_ff_cold). But a second start
  overshot the first by 1.69 points at ff_cold (run g2_f_re_ff_cold, row reenable_overshoot, limit
  1), and the rz change alone by 3.95 points (g2_scr/rerz_ff_cold), against -0.04 for the C5
  netlist (g2_scr/reorig_ff_cold). The second start's envelope peaks at 20.5 uA against 19.8 uA at
  the first. Before rdy, vint, vi2, gz, a and sf agree within 3 mV between the starts, and rn sits
  15 mV higher in the second (g2_scr/rep_rzonly). gz held low while disabled still gave 2.73
  points (g2_scr/rep_rzonly_gz). Cause not found. Not kept, because it breaks a met row.
  The hybrid recovered in 8.85 us at ss_cold (run g2_f_rec_ss_cold), met benches ampl at ss_cold
  and ff_cold (runs g2_f_ampl_*), and left loop_stability at 31.43 deg at ff_cold (run
  g2_f_st_ff_cold), as in C5. Its figures suggest that rz should track the corner as the hybrid
  does; the re-enable difference at ff_cold is what to find next.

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
- **gz missed at every corner, for two causes** (row cdta_gz, 0.85 to 4.03 uS; runs g1_base,
  g1_base_tt, g1_base_ss_cold and g1_base_ff_cold repeat C5's figures). A DC sweep of xc1's z
  over VZ +- 0.15 V, on each run's own deck and supply (decks g1_exp/CORNER_probe), shows the
  CDU's own conductance. At ss_hot (1.7 V, 85 C) the folded PMOS common gate xcp leaves
  saturation at the top of the swing. y sits at 1.384 V and xcp's V_SD reaches its V_DSsat
  (0.127 against 0.123 V) at VZ + 0.06 V, so gz grows from 0.31 uS at VZ to 2.86 uS at
  VZ + 0.12 V and 4.43 uS at VZ + 0.15 V. The PMOS sources at y (V_SD 0.29 to 0.32 V against
  0.217 V), the NMOS output cascode (V_DS 0.8 V or more) and its copy (0.25 V against 0.09 V)
  stay in saturation at both ends. At tt, ss_cold and ff_cold every device stays in saturation
  over the whole swing, and gz is 0.22 to 0.37 uS in DC.
  At those three corners the bench's figure comes from vcm. xc4 and xc5 keep their 1 MHz sines
  through the gz transient and their outputs return into vcm, which then swings by 60 mV or more
  in the window (0.87 to 1.00 V at tt). p and n follow vcm, and the small difference between
  their capacitances reaches z. With those two sines at zero in a copy of the deck, gz at tt is
  0.256 uS (g1_exp/tt_sinesoff). With xc1's outputs also on the vcm copy, it is 0.255, 0.339 and
  0.345 uS at tt, ss_cold and ff_cold, and still 4.04 uS at ss_hot (g1_exp/CORNER_quiet). The
  bench was not changed. Returning the outputs of xc4 and xc5 to vcm3, as xc3's already are, or
  holding their sines at zero until the Gm runs would remove this part.
  At ss_hot the stack does not fit in the supply. vdd - VZ is 0.50 V, and the sources' V_DSsat
  (0.217 V, the overdrive of the vbp bus), xcp's (0.12 to 0.14 V) and the 0.138 V of swing that
  the measure reaches take all of it. Moving y only moves margin between xcp and the sources. In
  the DC sweep gz stays under 0.5 uS only while z is below about 1.235 V, so VZ would have to sit
  near 1.10 V at ss_hot, 100 mV lower, which the OTA tail cannot give up (next note).
  Attempt 1: xcp and xcn at W = 24 L = 0.5, and in the DC sweep also L = 0.7 and 1, to raise y.
  y rose by 39, 80 and 114 mV, but the sources lost the same V_SD (0.20 V at L = 1, under their
  V_DSsat), and gz at VZ + 0.12 V stayed at 2.5 to 2.6 uS. The bench's deck on the extracted
  netlist so edited gave 4.03 uS at L = 0.5 and an unshared phase of 2.69 deg against 2.49
  (g1_exp/ss_hot_cp05). Not kept.
  Attempt 2: VZ about 35 mV lower (the replica's vq diode at L = 2 instead of 2.5). gz at ss_hot
  fell to 1.98 uS, but the 5 MHz tail margin at ss_cold fell from 60.1 to 30.9 mV, a met row,
  and the code-255 margin to -79.4 mV (runs g1_vq2_ssh and g1_vq2_ssc). Not kept.
  Attempt 3: xcp's gate 50 mV above vbpc, as a vbpc that rises with temperature would set it (a
  source inside a copy of the extracted CDU). gz at ss_hot was 3.25 uS (deck
  g1_base/spec/cdta/ss_hot/ofs.sp). As in attempt 1, the higher y takes its margin from the
  sources. Not kept.
- **The code-255 tail was 49 mV under the sink's knee at ss_hot** (row cdta_tail_margin_255, run
  g1_base). At 81 uA the tail node sits at 0.204 V. vz is 1.201 V, the pair's V_GS 0.79 V, and
  the splitters drop 0.206 V (s1 and s2 at 0.410 V), against a knee of 0.239 V. The tail needs
  about 100 mV more, and about 200 mV with the VZ that the gz row asks for.
  Attempt 1: wider splitters, on the bench's deck with the extracted netlist edited. W = 4 gave
  34.3 mV and W = 8 gave 88.5 mV, but Gm rose by 12 and 28 %, HD3 went from -51.7 to -46.5 and
  -44.2 dBc and the unshared phase from 2.49 to 2.65 and 2.82 deg. The lower splitter resistance
  sends more of cff's lead current into the tail (g1_exp/ss_hot_sp4 and ss_hot_sp8). Not kept.
  Attempt 2: the pair's fingers at W = 4, the 7 : 1 ratio kept. The margin was -32.1 mV, Gm 4.5 %
  higher and the unshared phase 2.60 deg (g1_exp/ss_hot_pair4). Not kept.
  Attempt 3: splitter halves at W = 5 and a larger cff, drawn and extracted (layout/ota.tcl, with
  drc, lvs and pex passing). The first cut kept the 7 : 1 pair with cff at 7.5 x 7.5 um. It gave
  55.4 mV at ss_hot, an unshared phase of 2.40 deg against 2.49 and HD3 of -45.5 dBc (run
  g1_t3_ssh), but Gm at the 31 uA tail rose by 16 to 18 % and the drawn cell's row ota_gm read
  214.3 uS at ss_cold and 216.3 uS at ff_cold against its 200 uS limit (180.0 and 184.5 uS
  before, signoff/ota.toml). A percent of Gm bought about 6 mV of tail through the splitters and
  about 4 mV through the pair, so the Gm had to come back another way. A wider pair ratio lowers
  the doublet's Gm at the centre, and its larger device has the lower V_GS. Fix: the pair at
  10 : 1 (three more W = 2 fingers on each large side), the splitter halves at W = 5 and cff at
  9 x 9 um, the cap 2 um further right. At 7.5 x 7.5 um the drawn cell's unshared phase was 2.05
  and 1.94 deg at ss_cold and ff_cold, 0.02 deg over the old cell's (runs g1_k_ssc, g1_k_ffc).
  ota_gm now reads 163.5, 190.4, 145.5 and 189.6 uS at tt, ss_cold, ss_hot and ff_cold. The
  bench gives these figures on the drawn cell (runs g1_k2_tt, g1_k2_ssc, g1_k2_ssh and
  g1_k2_ffc), with the old cell's in parentheses (runs g1_base_tt, g1_base_ss_cold, g1_base and
  g1_base_ff_cold).

  | figure | tt | ss_cold | ss_hot | ff_cold |
  |---|---|---|---|---|
  | tail margin at 81 uA, mV | 57.4 (-38.5) | 31.0 (-50.2) | 64.0 (-49.4) | 47.0 (-29.7) |
  | tail margin at 31 uA, mV | 154.2 (89.1) | 117.0 (60.1) | 182.3 (106.0) | 105.9 (53.5) |
  | unshared phase, deg | 1.93 (2.21) | 1.81 (2.03) | 2.11 (2.49) | 1.74 (1.93) |
  | HD3, dBc | -54.1 (-51.9) | -49.7 (-50.2) | -53.0 (-51.7) | -53.4 (-51.6) |
  | Gm at 31 uA, uS | 162.6 (157.5) | 189.1 (179.0) | 144.6 (139.5) | 188.6 (183.4) |
  | Zin, Ohm | 367 (367) | 821 (820) | 682 (682) | 273 (272) |
  | gz, uS | 0.63 (0.85) | 1.06 (0.87) | 3.87 (4.03) | 1.65 (1.76) |

  The phase bench at code 70 gives these figures (runs g1_k2_ph_tt, g1_k2_ph_ssc, g1_k2_ph_ssh and
  g1_k2_ph_ffc), with the old cell's on the same commit in parentheses (runs g1_base_ph_tt,
  g1_base_ph_ssc, g1_base_ph_ssh and g1_base_ph_ffc). THD is read by tools/wave.py from the same
  records.

  | figure | tt | ss_cold | ss_hot | ff_cold |
  |---|---|---|---|---|
  | f, MHz | 5.087 (5.116) | 5.134 (5.046) | 4.122 (4.120) | 6.390 (6.465) |
  | THD, dBc | -51.1 (-45.6) | -48.1 (-46.9) | -49.9 (-43.9) | -49.4 (-45.0) |
  | phase error, deg | 1.98 (2.33) | 1.90 (2.13) | 1.64 (1.98) | 2.32 (2.63) |
  | io1, uA | 20.16 (20.16) | 20.03 (20.05) | 20.58 (20.59) | 19.53 (19.54) |
  | io2/io1, dB | -0.24 (-0.13) | -0.24 (-0.13) | -0.24 (-0.13) | -0.25 (-0.14) |
  | start overshoot, % | 0.34 (0.28) | 0.69 (0.80) | 0.26 (0.12) | 0.65 (0.62) |

  The range bench gives 3.165 and 12.68 MHz at codes 0 and 255 at ff_cold, and 2.039 and
  7.944 MHz at ss_hot (runs g1_k2_rg_ffc and g1_k2_rg_ssh), against 3.22, 12.55, 2.06 and
  7.67 MHz in run C5.
  The trim bench at tt and ss_hot gives these figures on the new cell (runs g1_k2_tr_tt and
  g1_k2_tr_ssh), with run C5's in parentheses.

  | figure | tt | ss_hot |
  |---|---|---|
  | code, f_trim in MHz | 67, 5.007 (66, 5.005) | 105, 5.011 (106, 5.006) |
  | thd, dBc | -52.6 (-45.9) | -49.1 (-43.2) |
  | phase, deg | 1.93 (2.27) | 1.97 (2.31) |
  | amplitude, uA | 20.22 (20.23) | 20.63 (20.64) |
  | io2/io1, dB | -0.24 (-0.14) | -0.22 (-0.12) |
  | start_overshoot, % | -0.02 (-0.07) | -0.02 (-0.02) |
  | idd, mA | 1.179 (1.171) | 1.379 (1.380) |

  idd at tt is 21 uA under its 1.2 mA limit, 8 uA closer than before. The cell grew from 7034 to
  9298 um2. The offset, stability and mismatch benches, the trim bench at ss_cold and ff_cold and
  the range bench at tt and ss_cold were not run on it.

- **The extracted unshared path lagged 1.93 to 2.49 deg** (row cdta_unshared_phase, limit 1.6 deg,
  run C5), against 0.97 deg on the schematic at tt. The drawn OTA's and CDU's wiring adds about
  0.75 deg at tt, and the 55 fF lead capacitor was sized for the schematic alone. Fix: cff at
  10 x 10 um (about 0.2 pF), drawn in layout/ota.tcl. The unshared path then reads 1.16 to 1.33
  deg over the four corners (run gx_c10; 9 x 9 um gave 1.62 deg at ss_hot, run gx_c9). In the
  phase bench at code 70 the quadrature error fell to 1.39 deg at tt, 1.23 at ss_cold, 1.04 at
  ss_hot and 1.73 at ff_cold, with the amplitude 19.54 to 20.58 uA and io2/io1 -0.23 to -0.24 dB
  (run gx_ph10); the frequency at tt fell from 5.12 to 4.93 MHz. Code 255 still gives 7.39 MHz at
  ss_hot (range bench, run gx_rg10), and the stability bench reads as before (run gx_st10).
  With the wider splitters and the 10 : 1 pair above, and the CDU's n-side mirror at L = 1 um
  (section mismatch), the lead capacitor went to 12 x 12 um (about 0.3 pF), because the splitters
  shunt more of its current into the tail. The unshared path then reads 1.20 to 1.27 deg over the
  corners (run gx_c12), and the phase bench at code 70 gives 0.98 to 1.68 deg of quadrature error
  with the amplitude 19.53 to 20.57 uA (run gx_ph12).

- **The cdta bench read gz of 0.85 to 1.76 uS at tt, ss_cold and ff_cold** (run C5), where a DC
  sweep of z found every device saturated and 0.22 to 0.37 uS. Cause, found by the g1 designer:
  xc4's and xc5's 1 MHz sines kept running through the gz transient, and their outputs returned
  into vcm, which swung by 60 mV and reached z1 through p1 and n1. Fix: the outputs of xc1, xc4
  and xc5 return to the bench's vcm copy, as xc3's did. gz then reads 0.27, 0.28 and 0.42 uS at tt,
  ss_cold and ff_cold, and 3.92 uS at ss_hot, where the common gate's triode is real (run m_cdta).

- **idd read 1.20006 mA at tt** (trim bench, run C8; limit 1.2 mA). The 12 x 12 um lead capacitor
  lowers the frequency at a given code by about 3 %, so the tt trim chose code 70, and every
  code step adds about 5.6 uA (the OTAs carry some 5.5 I_T each). Fix: capacitor units of 14.6 x
  14.6 um instead of 15 x 15 um (4.70 pF), which raised f at code 70 from 4.98 to 5.22 MHz and
  gave idd 1.164 mA at code 63 (run C9).
- **The second start and the recovery from the large state are sensitive to small changes**
  (runs C8, C9, gy_* and gz_*), still open. With 15 um capacitor units both were met (run C8). With
  14.6 um units the second start came 8.02 us late at ss_hot and 0.84 us early at ss_cold
  (reenable_t90, limit +-0.5 us), and recover at ss_cold did not settle (run C9). At 14.8 um the
  second start was met at every corner (run gy_re), but recover at ss_cold burst into the large
  state until 27 us and still crept at 18.7 uA at 41 us (run gy_rec). With 15 um units and the
  comparator's amplifier tail halved to save 3 uA of idd, recover at ss_cold again did not
  settle and the second start came 1.61 us early at ff_cold (runs gz_rec, gz_re). The t90 of a
  start is bimodal: when the release transient alone crosses 90 % it reads about 1 us, otherwise
  it follows the loop's growth over 5 to 9 us, so dt90 jumps between runs that differ little.
  Not fixed: the 14.6 um units stay, which meet idd, and both rows are pending.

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
  to rdy grew from 1.35 to about 2 us (fixed below: the ringing of vz).
- **The start reached about 17 uA on io1 at the release and then overshot by 12 %**: the OTAs'
  turn-on transients, released together with the nodes, kicked the loop far beyond the 30 mV kick.
  Fix: the nodes and the amplitude loop are released about 0.5 us after the tails close (rel), and
  the soft-start ramp is slower (4.4 pF, was 2.9 pF).
- **vz rang after the 41 pF decoupling, and the rdy checks chattered** (whole oscillator; seen
  in the second sign-off run's slow ff_cold simulations and in a start-up run at each corner): the
  follower's inductive output and the 41 pF rang at about 1.8 MHz with a high Q, +-25 mV on vz at
  tt and +-50 mV at ff_cold (there slewing: the output stage sinks only 7 uA), still ringing after
  rdy. The vz window checks kept resetting the rdy timer (enable to rdy 2.0 us at tt, 3.4 us at
  ff_cold) and the simulator took 2 ps steps on the chattering check logic. Fix: the follower's
  loop is closed at its own output vzh (which also holds node 2 until rdy), and vz with its 41 pF
  hangs off vzh through a triode pfet (W = 40 um, L = 0.5 um, in its own well at vz) of about
  1.2 kOhm at tt. At half that width the cold corners' resistance (8 to 19 kOhm there, 2 kOhm at
  tt) made vz settle too slowly (enable to rdy 2.5 us at ss_cold). At full width, in a 6 us start-up run at code 70 (a deck of the phase bench's kind, all nodes saved):
  enable to rdy 1.03 us at tt, 1.74 us at ss_cold, 1.25 us at ss_hot, 1.17 us at ff_cold (was
  2.0 us at tt); vz no longer rings. ss_cold still misses the 1.5 us budget (open).
- **rdy never rose in some mismatch samples** (phase bench, first sign-off run: 3 of the first 5
  samples dead). In sample 3 the vzk follower oscillated (vzk swinging 1.0 to 1.29 V with a period of
  microseconds), so its window check never passed. Cause: the hold gates had been widened to
  W = 4 + 16 um for a stiffer hold, which took away the few kOhm that isolate the followers from the
  4.6 pF loop capacitors. Fix: back to W = 2 + 4 um; sample 3 then reaches rdy at 3.0 us.

- **The first start after reset overshot 12.0 % at ff, 1.9 V, 85 C** (start bench, code 128, low
  passives). lahqo_ctrl resets the code to 128 and holds it for the 14 us before the search, and
  no bench had started the IP at that code. At that crossing vzk stood 30.4 mV above vz, node 1
  was 18.9 mV above it and node 2 20.2 mV below it at the release, so the oscillation was let go
  at about half the set amplitude with delta at its preset, grew for three cycles to 22.4 uA,
  collapsed to 9.7 uA as the loop caught it and regrew by 12 us. The kick rises with temperature
  and the amplitude it releases with Gm, which is high at code 128 with fast devices; the four
  corners at code 128 and the trimmed codes overshot 3 % at most. Fix: the kick pair 1.35x in
  place of 1.8x (vzk - vz 4.9 to 11.6 mV over the corners in the bias bench), with the okk and oyk
  check pairs recentred. At the crossing, code 128 overshot 12.0, 9.4, 5.0 and 0.3 % with pairs of
  1.8x, 1.65x, 1.5x and 1.35x (scratch runs base_ffhot, r165, r150 and kh, copies of the start
  deck at 4 ns), and 1.2x kept the cold corners' trimmed starts within 1.2 %. In run C15 (a clean
  clone of commit 6af08fe, with the fixes below) code 128 overshoots 0.32, 0.83, 0.05 and 0.36 %
  at tt, ss_cold, ss_hot and ff_cold and 0.40 % at the crossing, and the trimmed starts 1.75 % at
  most.

- **With the smaller kick the re-enable bench missed at ss_cold, ss_hot and ff_cold** (reenable
  bench, code 70, scratch runs reA to reG). At ss_hot the power-up start's t90 of 1.08 us was a
  spike of 18.1 uA as the tails closed, before the release, while the second start's spike reached
  5.5 uA, so its t90 was the envelope's 9.1 us (dt90 8.0 us). The power-up start at ff_cold
  overshot 4.3 % against 0.6 % for the second. Two causes. As the tail switches closed, the open
  tail nodes (near 0.8 V) fell onto the sinks' outputs (near 0 V) within some 40 ns, and the OTAs
  put 15 to 30 uA on io1 and io2. And a re-enable did not start from the power-up state: vz's 41
  pF kept its charge through the 3 us disable, came up 35 to 47 mV above vzi at the next rdy, and
  node 2 was held that far off vz as the tails closed. With the old 30 mV kick the seed had hidden
  both. Fix: a 0.34 pF gate capacitor on the switches' gate rdyt (spikes 6 to 8 uA, so t90 is the
  envelope's at every corner: 9.1 to 9.4 us at ss_hot, against 1.08 us before), and vz, vzh and
  vzk pulled to vss while en is low, as vcm already was. The two starts then agree within 0.02 us
  and 0.03 points at every corner. The rdyt capacitor alone left ss_cold at -0.61 us, where the
  envelope crosses 18 uA in a plateau, and ff_cold at -3.7 points.

- **The reenable bench's second start at ss_hot gave no settled window** (run C14, a clean clone
  of commit 119006f). Its cycle peaks, sampled on the 8 ns step, beat with the time grid in a
  six-cycle pattern from 19.66 to 20.15 uA, wider than the +-1 % band, and starts of 44 us in
  place of 36 us did not settle either. Fix: the bench's step at most 4 ns, as the trim and start
  benches. Run C15 then gives dt90 of -0.009 to -0.002 us and dovershoot of 0.000 to 0.28 points
  at the four corners.

## mismatch (phase bench, 40 samples at tt) - open

Seen in the first sign-off run and in single samples run again with the hold gates back at
W = 2 + 4 um (seeds 2, 4, 10 and 23 of the phase bench's deck). Not fixed in this release; the
mismatch row stays on the pending list.

- **rdy never rose (seed 10)** although vz and vzk had settled (1.149 V and 1.179 V); vcm sat at
  0.880 V, 18 mV under its nominal. The rdy window checks are about +-4 mV wide, which a few mV of
  follower and check-pair offset can exceed; the vcm check is the likely one (inferred from the
  node voltages; the check outputs were not probed). Fix to make: windows several times the offset
  spread, or a timer in their place.
- **The vzk follower oscillated slowly (seed 23)**, vzk swinging between 1.11 and 1.24 V for
  about 30 us, so rdy came only at 35 us. Cause not yet found (the same follower is stable in the
  nominal run).
- **The oscillation died with the amplitude loop at its limit** (the second sign-off run: 31 of
  40 samples gave no oscillation; its sample 4 run again with all nodes saved): rdy rose at 1.8 us
  and the release started the oscillation, but it decayed within 4 us while the ampl integrator
  ran to its top rail (vint 1.75 V: the steering pair takes all of its tail, delta = -20 %, the
  least gm1). The integrator nodes settled 41 mV (node 1) and 51 mV (node 2) below vz, and vcm
  22 mV below its nominal; in the nominal run both nodes sit within 2 mV of vz. Cause, inferred
  from those node voltages and the detector's law (the detector's currents were not probed): a DC
  offset of node 2 puts gm3 x 51 mV, about 7 uA, of DC into both of CDTA3's detector outputs; the
  full-wave rectifier reads |a sin + 7 uA|, whose mean exceeds the 6.37 uA target even with no
  oscillation, so the loop lowers gm1 until the oscillation dies and the dead state holds. The
  node offsets are the loop's DC solution: v1 = (DC error current into node 2) / gm2, v2 from
  node 1's balance; 51 mV at gm = 145 uS is about 7 uA of error current from CDU z and OTA output
  copy mismatch, more than the first cut's device sizes were chosen for. Fix to make (mismatch
  release): a detector that rejects DC (a charge-balance servo that subtracts the input's mean
  current before the rectifier) or a DC servo on the integrator nodes, and the offset budget of
  the CDU and OTA output copies.
- **The loop fell into a 60 uA relaxation cycle (seeds 4 and 23)** after rdy: the amplitude first
  fell to about 3 uA and then grew past the amplitude loop's control into the cycle at about
  2.2 MHz that the CDTA designer found without amplitude control (a CDU input absorbs only
  +-20 uA while an OTA output can give I_T). Cause of the lost control not yet found.

Second release, attempts at phase_mismatch and phase_amp. Each was run on the phase bench at tt
over the same 12 mismatch samples; the sampled draws follow the device order, so a change that
adds devices moves the draws and only the counts compare.

1. Baseline, the first release's cells: 1 of 12 samples settle.
2. Kept: the node DC servos acquire at ten times their corner for about 2 us after the release
   (acq in cells/servo.sp). 4 of 12 settle.
3. Not kept: the acquisition tail at L / 20 (twenty times): 3 of 12.
4. Not kept: the servo actuators at 7 and 5 units instead of 4: the same samples settle.
5. Not kept: the amplitude loop's hold released at the late copy of rel instead of rdy: worse,
   several samples in the large state at 65 to 78 uA.
6. Kept: delta's floor near -40 % (steering tail 0.15 I_T, pair 1 : 4, rz, cp and ci scaled to
   the slope) and the large-state clamp tripped by qb's current instead of vint. 8 of 12 settle;
   the nominal run gives 19.64 uA with 5.4 % overshoot, and the ampl bench at ss_cold 13.6 %
   overshoot with delta_max 12.2 %.
7. Not kept: delta from +33 to -40 %: the ampl bench overshoots 68.8 % at ss_cold and the phase
   bench 31.9 % at ff_cold.
8. Not kept: rz at L = 3 um (about a third): 50 to 92 % overshoot. rz at L = 1.3 um: 21 %
   overshoot in the ampl bench at ss_cold.
9. Kept: ci from 10 to 3.5 pF with rz as it was, so the PI zero's slow tail (rz ci) falls from
   about 7.8 to 2.7 us at tt. Alone it gave 0.29 % overshoot at tt, 5.2 % at ss_cold and 0.13 %
   at ss_hot in the phase bench, but 62 % at ff_cold against 18.7 % (runs ci_* and b_ffc): the
   faster loop took the release pulse of the DAC's tails (## dac) harder. With that pulse mended
   the phase bench reads 0.32 % at tt, 5.2 % at ss_cold, 0.14 % at ss_hot and 0.61 % at ff_cold
   (runs vc_*), and 9 of the 12 samples give a figure (run vc_mm). The amplitude still spreads
   from 17.1 to 22.7 uA over those nine, and the three others fail at the release: the nodes jump
   by 30 to 60 mV within 50 ns (the held error currents, some 5 uA into node 2 in sample 3, let
   go at once), io1 and io2 swing to 20 to 41 uA, and then the oscillation dies (two samples;
   one restarts after 25 us) or runs into the large state (one). In the dead sample the loop
   sits at its delta ceiling (tail 1 at 37 uA against 33 uA) with io2 carrying 7.6 uA of DC at a
   node DC under 3 mV, an output offset of CDTA2 that the node servos do not sense (inferred
   from those two figures; the OTA was not probed alone).
10. Kept: cp 0.2 pF and rz at L = 6 um for the reference-step rows (## ampl): 10 of 12 settle
   (run f_mm), the amplitude spreading from 17.1 to 23.1 uA; samples 3 and 8 still die after the
   release.
11. Kept: mult beside every m of the undrawn cells (their groups of fingers had drawn
   single-finger mismatch) and the amplitude reference on larger PMOS fingers: 10 of 12 settle
   (run m_mm), 17.6 to 22.2 uA, the same two samples dead. The drawn OTA and CDU carry the rest.

- **Not tried: servos that acquire during the hold.** The release kick is the held error currents
  let go at once. A servo that nulled each hold's current before the release would remove it, but
  each servo senses one node and injects into the other (node 2's into node 1 through CDU1's n),
  so during the hold its output cannot change the current of the hold it would sense; sensing the
  hold's own drop (a few kOhm) would also make it several times slower than in normal running.
  Worked out on paper, not simulated.

- **Cause of the spread: mismatch inside the CDTAs.** The cdta bench at tt over 10 mismatch
  samples (run cdta_mm) gives beta from 0.92 to 1.07 (sigma about 4.5 %), alpha of the n path from
  0.957 to 1.052 and Gm from 143 to 169 uS (sigma about 6 %, one sample at 61.6 uS). The delta
  each sample needs to hold the amplitude therefore spreads with a sigma near 11 % around -10 %,
  which the first release's -20 % floor could not cover. The rectifier's own error spreads from
  -6.2 to +10 % (sigma about 5 %, its weak-inversion copies are small), and that spread sets the
  settled amplitude's (16.5 to 20.6 uA in the samples that settle). The measured rz is about five
  times the value the first cut was sized for (775 kOhm at tt, op deck), so the PI zero sits near
  20 kHz and the envelope keeps drifting for about 8 us after it has nearly settled; a smaller rz
  raises the start overshoot (attempt 8). The fix at the cause is more area or current in the OTA
  and CDU mirror units, which costs excess phase that cdta_unshared_phase already misses; it needs
  ota and cdu redrawn and is not done in this release.

Row offset_node2 (bench offset, 40 samples at tt) missed by one sample: node 2 from -7.12 to
4.96 uA (sigma 2.81 uA) and node 1 from -10.51 to 10.61 uA (sigma 4.95 uA), the same figures as C5
(run g3_base_mm). The error was split by device group on that run's offset deck, run again by hand
with the kit's mismatch confined to one group at a time. Every kit device outside the group had its
mult raised by 1e8, which keeps its draw in the sequence but scales it to nothing, so a seed draws
the same chip in every split and the groups' errors add up sample by sample (within 0.4 uA of the
full draw at every seed). Seeds 1 to 8 were run, seed 2 being the sample that missed, with each
group taken in all three CDTAs (build/g3_groups).

The rms error of each group over the eight seeds, nominal offset removed, is listed below.

| group | devices | node 1, uA | node 2, uA |
|---|---|---|---|
| all devices | | 4.79 | 3.12 |
| CDU n-side mirror | xdd, xzd, xdc, xzc | 2.01 | 2.51 |
| OTA PMOS mirror units | W = 6 L = 0.18 | 3.32 | 1.46 |
| OTA NMOS mirror units | W = 4 L = 0.25 | 1.93 | 1.21 |
| OTA pairs and splitters | | 1.18 | 0.58 |
| CDU PMOS sources | xpp, xpn | 0.67 | 0.49 |
| CDU sinks and their cascodes | xsp, xsn | 0.38 | 0.32 |
| OTA cascodes | | 0.17 | 0.15 |
| everything outside the CDTAs | bias, DAC, ampl, zcd, servos, top | 0.12 | 0.11 |
| CDU amplifiers, common gates, xcp, xcn | | 0.03 | 0.02 |

Sample 2's -7.07 uA held -5.63 uA from the CDU n-side mirror, almost all of it CDU3's (-5.69 uA
with only CDU3's mirror drawn). Its xdd and xzd (W = 8 L = 0.25 at 20 uA) ran in weak inversion with
a gm/Id of 18 /V, so the 14.5 mV between their threshold draws in that sample gave a 28 % copy
error.

Attempt 1 (kept): xdd and xzd at W = 8 L = 1 (gm/Id 12 /V, four times the gate area), drawn in
layout/cdu.tcl (drc, lvs and pex pass). On the same eight draws, with the extracted CDU edited by
hand, the mirror's node-2 rms fell from 2.51 to 0.68 uA and seed 2 from -7.07 to -3.05 uA. Over the
40 samples node 2 spreads from -5.91 to 5.03 uA (sigma 2.60 uA, met) and node 1 from -10.12 to
7.87 uA (sigma 4.84 uA) (run g3_a1_off). The new extraction changes the draw order, so these
samples are not C5's chips. The n -> z path slows because wn carries more gate, which CDTA2 alone
sees, and the io1 path does not pass through it. The table below compares the other figures with
the unchanged cell (baseline runs g3_b_cdta at tt and ss_hot, g3_b_cdta_ss_cold, g3_b_cdta_ff_cold
and g3_b_phase_CORNER, attempt runs g3_a1_cdta, g3_a1_cdta_ss_cold, g3_a1_cdta_ff_cold and
g3_a1_phase_CORNER). Each cell holds the figure before and after the change.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| cdta_unshared_phase, deg | 2.211, 2.213 | 2.032, 2.035 | 2.489, 2.490 | 1.925, 1.926 |
| phi_n (n -> z lag), deg | 1.50, 2.28 | 1.44, 2.12 | 1.78, 2.58 | 1.23, 2.00 |
| cdta_hd3, dBc | -51.94, -51.94 | -50.15, -50.15 | -51.67, -51.66 | -51.64, -51.64 |
| cdta_zin, Ohm | 367.2, 367.2 | 820.2, 820.2 | 681.7, 681.7 | 272.1, 272.1 |
| cdta_gz, uS | 0.85, 1.05 | 0.87, 1.47 | 4.03, 4.08 | 1.76, 2.63 |
| phase error (bench phase), deg | 2.326, 2.373 | 2.129, 2.177 | 1.975, 2.019 | 2.627, 2.674 |
| amplitude, uA | 20.16, 20.16 | 20.05, 20.05 | 20.59, 20.59 | 19.54, 19.53 |
| io2/io1, dB | -0.134, -0.068 | -0.135, -0.077 | -0.134, -0.079 | -0.140, -0.057 |
| f at code 70, MHz | 5.116, 5.156 | 5.047, 5.081 | 4.120, 4.147 | 6.465, 6.527 |
| start overshoot, % | 0.28, 0.43 | 0.80, 0.71 | 0.12, 0.12 | 0.62, 0.61 |

The phase error grows by 0.04 to 0.05 deg at every corner and the frequency at code 70 by 0.6 to
1.0 % (the trim bench, whose search takes up such a shift, was not run). The cause of the phase
change was not traced.

The phase bench over 12 mismatch samples at tt settles 10, as run m_mm did, and samples 3 and 8
again have not settled by 36 us (run g3_a1_mm). The ten give phase errors from 2.11 to 2.54 deg and
amplitudes from 18.43 to 22.63 uA. In the offset bench sample 8 holds -8.35 uA on node 1 (run
g3_a1_off), which the OTA PMOS units of all three CDTAs share (seed 8 on the unchanged cell: -4.4,
-1.9 and -2.9 uA from CDTA1, CDTA2 and CDTA3, build/g3_groups).

The gz row is the peak of a ratio of derivatives and moves with the time steps, and its rise is
such a peak. The ss_cold decks of runs g3_b_cdta_ss_cold and g3_a1_cdta_ss_cold were rerun by hand
with the ratio written out over the z ramp (build/g3_gz). From vz - 0.14 to vz + 0.10 V it lies
between 0.20 and 0.24 uS with the L = 1 mirror, against 0.23 to 0.28 uS before, and both peaks
(1.47 and 0.87 uS) fall on one time point at vz - 0.026 V. With one and the same CDU (attempt 1 with
W = 8 cascodes) the cdta deck at tt read 1.01 uS (run g3_a1b_cdta), and 0.40 and 0.62 uS when only
the OTA was changed (attempts 2 and 3, build/g3_ph_P and build/g3_ph_N).

The mirror's V_DS stands 50 mV above V_DSAT at tt, 89 mV at ss_hot and 21 mV at ff_cold (runs
g3_a1_op_tt, g3_a1_op_ss_hot and g3_a1_op_ff_cold). Also tried in this attempt and not kept: the
mirror's cascodes xdc and xzc at W = 8 instead of 16, to give the L = 1 pair more V_DS (runs
g3_a1b_off and g3_a1b_cdta). A narrower cascode needs a larger Vgs, so it took the margin down to
14 mV at tt instead (run g3_a1b_op).

Attempt 2 (not kept): the OTA's PMOS mirror units at W = 6 L = 0.25 instead of L = 0.18. It was
judged on the extracted netlists edited by hand, not redrawn, on top of attempt 1 with the W = 8
cascodes. Over seeds 1 to 8 node 2's rms went from 1.51 to 1.45 uA and node 1's from 4.77 to
4.32 uA (build/g3_groups), while the cdta deck at tt gave 1.360 deg of OTA lag against 1.154 and an
unshared phase of 2.414 deg against 2.208 (build/g3_ph_P against run g3_a1b_cdta).

Attempt 3 (not kept): the OTA's NMOS mirror units at W = 4 L = 0.5 instead of L = 0.25, judged in
the same way: node 2 from 1.51 to 1.23 uA, node 1 from 4.77 to 4.27 uA, the OTA lag 1.405 deg and
the unshared phase 2.460 deg at tt (build/g3_ph_N). Neither OTA change was drawn, because each adds
0.2 to 0.25 deg to a lag that cdta_unshared_phase already misses, for 4 to 19 % of node 2's rms,
while the phase bench at ff_cold leaves 0.33 deg to the 3 deg row after attempt 1. Node 1 (met)
remains dominated by the OTA mirror units.

## simulation time (whole oscillator at ff_cold)

- **Every ff_cold run of the whole oscillator took about 6 times as long as at tt** (the second
  sign-off run: 16 us of the trim bench's deck in 248 s against 37 s; the trim search at ff_cold
  made the sign-off run 75 minutes long). Counted with ngspice's rusage: 13 Newton iterations a
  time point against 5. Two causes, found by saving all nodes and ranking them by slew at the
  shortest steps: (1) the ringing vz (fixed above, in the bias cell); (2) the comparator: with its
  logic at L = 0.15 um, the comparator alone with ideal bias and a 10 uA sine input took 21000
  iterations for 4 us at ff_cold against 3200 at tt; the same gates at L = 0.18 um took 3300.
  Mixing the two lengths within the output gates hung ngspice in some trials. Fix: every logic
  device of the comparator at L = 0.18 um, and its hysteresis sources steered between x and a
  rail instead of switched off (no floating node). A 6 us start-up run at ff_cold now takes 25 s
  (was 105 s); method=gear, xmu=0.4, abstol=1e-10 and gmin=1e-10 had each changed nothing.

- **CI ran 47.7 minutes (the landing of commit cc6b573), over the 45-minute bound.** Profiling the
  phase bench showed the comparator's switching taking about 40 % of the Newton iterations at tt
  and 50 % at ff_cold, in every oscillator run, although its output is used only while the trim
  search counts. Fix: the comparator's comparing branch and output run only while the new pin
  osc_en is high (lahqo_ctrl raises it while the search runs); its input stage still follows en,
  so iin stays at vcm for the OTA output that feeds it. The phase bench at tt fell from 106 s to
  71 s (phase error 1.402 to 1.361 deg, f 5.2159 to 5.2025 MHz, io1 20.145 to 20.141 uA), and the
  comparator draws 20.3 uA while off (zcd bench, idd_idle_ua at tt). The t_rdy mismatch run also
  moved to its own 2.5 us deck (rdy bench, 4.6 s a run against 41 s for the 10 us bias bench).

- **The comparator's gating moved four other rows** (run C11, the clean clone of ccc7973). The
  amplitude loop's reference step overshoots 21.4, 29.9 and 25.3 % at tt, ss_cold and ff_cold (run
  C9: 16.3, 23.4 and 21.4 %), and the same tt run with osc_en held high gives 12.8 % (run rs_on:
  commit ccc7973 with lib/code.sp's osc_en source at vdd), so the comparator's state moves the
  step; the cause is not found yet. recover gives no settled record at ss_hot as
  well as at ss_cold. The comparator's own input loop has 40.8 to 47.5 deg with the comparator off
  (48 deg or more with it on in run C9), probably because the half copy of m1, its drain held at
  vss, sits in triode on the loop's gate node. In return the second start now lands within -0.26 to
  -0.02 us of the first at every corner (reenable_t90 met; 8.02 us late at ss_hot in run C9), and
  idd at tt fell from 1.164 to 1.157 mA. The gating is kept, and the three rows stay on the pending
  list with these figures.
- **offset_node2 missed in 2 of 40 samples** (run C11: -7.38 and 8.06 uA against +-7 uA; run C9:
  -3.75 to 4.35 uA). The comparator's six new devices changed the netlist's device order and so
  every sample's draw. The same 40 samples with the comparator held on give the same values (run
  off_on, made like rs_on), so the spread is that of the CDUs and OTAs. Not mended: the row is on
  the pending list.

## node DC servos

- **The servo presets let go during the hold** (phase bench at tt). An nfet alone cannot pass vz
  (1.15 V) with its gate at 1.8 V, so each integrator ran off while the nodes were held and
  injected its full range at the release: io1 jumped to -25 uA. Fix: transmission-gate presets;
  the release is now as clean as without the servos.
- **A W = 0.42 nfet has no model beyond L = 20 um.** The slow servo's tail at L = 24 stopped
  ngspice ("could not find a valid modelname"). Fix: L = 20 and a larger integrator capacitor.
- **Every oscillator bench failed its operating point at ss_cold and ss_hot** (run C2: "transient
  op failed, timestep too small"; the bias bench alone passed). Cause: the kit's W = 0.42 L = 20
  um bin has a negative Pclm at ss, for nfet and pfet alike (ngspice without the hsa compatibility
  mode stops on it; with it the model is simply wrong), and the slow servo's tail used that bin;
  removing that servo alone let the operating point through. Fix: two W = 0.42 L = 10 um devices
  in series for the servo tail and for the two slow pull-ups of cells/lahqo.sp. A sweep of W =
  0.42 at L = 4 to 20 um over tt, ss, ff, sf and fs found the bad bin at L = 20 and ss only.
- **A 27 uA spike on io1 at the release at ss_cold** (phase bench, after the fix above; t90 read
  as 0.9 us and the overshoot as 92 %). The slow servo's preset gate (W = 0.84 + 0.84 um) could
  not follow vz's 0.35 V step at rdy across its 6.7 pF, so its actuator sat unbalanced during
  the hold and drove its full range into node 2; node 2's hold (W = 2 + 4 um), near threshold at
  1.7 V, also had to carry the kick's 8 uA from OTA2 and let node 2 sag 250 mV below vzh. Fix:
  presets of W = 2 + 4 um and node 2's hold of W = 6 + 12 um: the release spike fell to 17 uA,
  t90 5.28 us and overshoot 4.5 % in the same run.

## trim search and benches

- **An analog 40 MHz clock slowed the search deck by at least 1.7x**, its edges cutting the time
  steps. Fix: the clock stays digital, since it reaches only the logic model.
- **Measures at a deck's last time point failed "out of interval"** (shortened search deck). Fix:
  measure 10 ns before the end.
- **8 ns steps fell to 0.05 ns once a cycle in the search deck** (about 9700 steps under 1 ns in
  84 us). Fix: 4 ns steps, which cost the same iterations and are more accurate.
- **A one-point ac analysis gives scalars** that ngspice cannot index, which voided the caps
  bench. Fix: each result read from its own plot.

## layout

- **licon.2 in the OTA's mirror rows (208 faults):** devices of unequal width abutted on their
  guard rings put tap contacts at different heights. Fix: 0.6 um between rings and one metal1 rail
  a row.
- **nwell.2a and hvi.5 in the PMOS rows:** each device's own n-well stopped 0.07 um short of its
  neighbour's. Fix: one n-well over each PMOS row.
- **met2.2 in the CDU (22 faults):** 0.4 um metal2 drops on the L = 0.15 common-gate devices.
  Fix: 0.38 um drops.
- **Magic drew no via4 cut in a 1.0 um via4 area** (caps: the tracks floated, lvs found 8
  nets). Fix: 1.4 um areas (via4.1 + 2 via4.4 = 1.18 um).
- **The caps array coupled c1 to c2 by 39 fF** with its two tracks 0.6 um apart in each gap.
  Fix: 3 um apart, 26 fF (the rest is between neighbouring plates).

## model (bench model, figures from the model)

- **The transistor run of the model bench stopped with "too few nodes: xcore"** (first run at
  tt). The block decks in the run folder were named ota.sp, cdu.sp and caps.sp, and ngspice found
  them before cells/ when cdta.sp and core.sp included those names; caps.sp ends in `.end`, which
  cut the core's subcircuit short. Fix: every deck the bench writes is named NAME_run.sp.
- **The OTA's DC transfer took 85 s a tail.** A DC sweep of the input with the real bias cell
  needed gmin stepping at every one of its 241 points. Fix: a 60 us transient ramp over the same
  range (1.8 s a tail), which agrees with the sweep within one 2.5 mV step's change of current.
  The whole bench now takes 46 to 58 s a corner on three threads.
- **The first time-domain loop of make spectrum rang in amplitude** (io1 at 30.6 uA peak and a
  line at -11 dBc, 0.38 MHz below the carrier, at tt). A pure integrator standing for the
  amplitude loop closed a second integrator round the oscillator's own amplitude response. Fix: a
  proportional-integral loop with a pole on the rectified error, as the circuit's integrator has
  a zero: 19.96 uA and no line above the harmonics.
- **The model's frequency read 1.5 to 2.4 % above the transistor run at every corner** (runs
  m_tt, m_ss_cold, m_ss_hot and m_ff_cold: 5.298 against 5.203 MHz at tt). The error grew with
  frequency, as a missing capacitance does. Removing the n input's extra lag (2.4 deg against 1.1
  deg for p) would have moved the model by 1.1 %, but a 10 uA transient of the CDU alone gave the
  same lag as its ac run, so the lag is real. The node loads were not: the model carried the
  capacitor array, the wires, the CDU z outputs and the OTA inputs, and left out the top's holds
  and the servos' input pairs. Fix: a block run of those instances, their lines read from
  cells/lahqo.sp, adds 49 fF to node 1 and 55 fF to node 2 at tt, and f_err fell to 0.85 % (run
  m2_tt).
