# lahqo review table

One line for each fault of the design review of the plan (R1..R7) and for each case of the second
review of the plan, with the test or run that covers it in this project and its result. "Run"
names a bench of `signoff/lahqo.toml`; "run R3" is the sign-off run named under Results in the
README (commit 7d9fdbc).

## Design review of the plan

| id | fault | test or run in this project | result |
|---|---|---|---|
| R1 | OTA tail has no headroom with the pair's gates at mid-rail | bench `cdta` prints `tail_margin_mv` (5 MHz tail) and `tail_margin81_mv` (code-255 tail) against the tail sink's knee, with the real bias cell; rows `cdta_tail_margin` at ss_cold and `cdta_tail_margin_255` at ss_hot (50 mV); bench `range` at ss_hot | **open, missed at the judged corners** (run R3): tail margin 31.4 mV at tt, 14.5 mV at ss_cold, 36.8 at ss_hot, 19.1 at ff_cold (5 MHz tail); -58.3 mV at tt and -67.6 mV at ss_hot (code-255 tail); range_high 7.41 MHz at ss_hot (met, at least 6.5). Both rows on the pending list (corners release) |
| R2 | one DAC output for three tails and ampl | bench `dac` prints `copy_err_pct` over codes 0, 64, 128, 255 at the copies' compliance (row `dac_copy`, 1 %); the trim bench prints the three tail currents `it1_ua`, `it2_ua`, `it3_ua` at the chosen code | **met** (run R3): copy error at most 0.47 % at tt, 0.72 % worst (ff_cold); tails at tt's code 33.6, 34.7, 34.7 uA (tail 1 carries the loop's delta of -3.2 %) |
| R3 | the delta range leaves out the equilibrium once loop lag is counted | bench `cdta` prints `loop_phase_deg` (the loop's excess lag at 5 MHz); bench `ampl` prints the range's ends (rows `ampl_delta_low`, `ampl_delta_high`); the trim bench prints the settled `delta_pct` (row `delta_margin`: at least 5 points inside the range) | **met at every corner** for the settled delta (run R3: -3.18 % at tt, -2.15 ss_cold, -3.61 ss_hot, -1.49 ff_cold, against -15..+5); loop excess phase 2.20 deg at tt (0.76 to 2.41 over corners); range ends -22.2/+10.8 % at tt, but the top misses at ss_cold (+7.9 %) and ss_hot (+9.97 %): pending (corners release) |
| R4 | start-up overshoot is a large-signal event | rows `start_time` and `start_overshoot` of the trim bench from enable at every corner; bench `ampl` runs the start against an envelope model of the oscillator | **met at tt, ss_hot, ff_cold; missed at ss_cold** (run R3): overshoot 2.04 % at tt, 12.5 % at ss_cold (limit 10), 0.38 ss_hot, 6.42 ff_cold; t90 4.45 to 8.83 us. The ampl bench's envelope run gives the start against the model (its figures in the bench log). ss_cold pending (corners release) |
| R5 | the start state is undefined and released into the bias ramp | bench `reenable` (en low at 37 us, high again at 40 us; rows `reenable_t90`, `reenable_overshoot`); the trim bench prints `t_rdy_us` (row `t_rdy`, 1.5 us); bench `bias` prints vz, vzk and the held nodes at rdy | **met at tt** (run R3): enable to rdy 1.02 us, re-enable t90 -0.12 us and overshoot -0.18 points; bias bench at tt: vzk - vz = 31.0 mV, node 1 at 1.183 V and node 2 at 1.136 V at rdy. Missed at ss_cold: rdy 1.74 us, re-enable -1.52 us and -1.50 points (pending, corners release) |
| R6 | the frequency law ignores Gm compression at the fixed amplitude | bench `cdta` prints Gm at 10 uA peak at the 14.6, 31 and 81 uA tails (`gm14_us`, `gm_us`, `gm81_us`); bench `range` at every corner; the model that takes this Gm is not built yet (pending `model`) | **benched** (run R3): Gm at 10 uA peak 74.1, 137.9 and 276.1 uS at the 14.6, 31 and 81 uA tails at tt (65.4 to 319.4 over corners); range 2.59 to 9.44 MHz at tt, every corner inside the range rows. The model that uses it is pending |
| R7 | measurements never test for settling | `tools/wave.py` takes steady figures only after the cycle peaks hold +-1 % for 5 us with no drift, else "not settled"; tests `test_decaying_envelope_fails` and `test_slow_drift_inside_band_fails` in `tests/test_wave.py` | passes: both records fail with "not settled" (pytest in CI) |

## Second review of the plan

| case | finding | test or run in this project | result |
|---|---|---|---|
| 1 | No row limits the output amplitude, so a wrong excitation current passes sign-off: a rectifier losing a quarter of its average would settle io1 near 26 uA with every row met | project rows `trim_amp` (trim.amp_ua, 19 to 21 uA, every corner) and `phase_amp` (phase.amp_ua, the same over the 40 mismatch samples); bench `ampl` prints `rect_err_pct` (row `ampl_rect`, +-3 %) | **fixed** (run R3): trim_amp 19.51 uA at tt, 19.88 ss_cold, 20.08 ss_hot, 18.91 ff_cold (a miss, pending); ampl_rect -0.49 to +2.92 %; phase_amp gives no figure in 34 of 40 samples (pending with the mismatch row). Also entered in doc/design_review.rst |

The case held for the plan: its rows judged frequency, distortion, phase, start and current, and
none the amplitude that the excitation driver receives. It also held for this design's first
cut of the rectifier, which settled 43 % high (doc/failures.md, ampl).
