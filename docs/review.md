# lahqo review table

One line for each fault of the design review of the plan (R1..R7) and for each case of the second
review of the plan, with the test or run that covers it in this project and its result. "Run"
names a bench of `signoff/lahqo.toml`; figures come from the sign-off run named under Results in
the README unless a line names another run.

## Design review of the plan

| id | fault | test or run in this project | result |
|---|---|---|---|
| R1 | OTA tail has no headroom with the pair's gates at mid-rail | bench `cdta` prints `tail_margin_mv` (5 MHz tail) and `tail_margin81_mv` (code-255 tail) against the tail sink's knee, with the real bias cell; rows `cdta_tail_margin` at ss_cold and `cdta_tail_margin_255` at ss_hot (50 mV); bench `range` at ss_hot | R1_RESULT |
| R2 | one DAC output for three tails and ampl | bench `dac` prints `copy_err_pct` over codes 0, 64, 128, 255 at the copies' compliance (row `dac_copy`, 1 %); the trim bench prints the three tail currents `it1_ua`, `it2_ua`, `it3_ua` at the chosen code | R2_RESULT |
| R3 | the delta range leaves out the equilibrium once loop lag is counted | bench `cdta` prints `loop_phase_deg` (the loop's excess lag at 5 MHz); bench `ampl` prints the range's ends (rows `ampl_delta_low`, `ampl_delta_high`); the trim bench prints the settled `delta_pct` (row `delta_margin`: at least 5 points inside the range) | R3_RESULT |
| R4 | start-up overshoot is a large-signal event | rows `start_time` and `start_overshoot` of the trim bench from enable at every corner; bench `ampl` runs the start against an envelope model of the oscillator | R4_RESULT |
| R5 | the start state is undefined and released into the bias ramp | bench `reenable` (en low at 37 us, high again at 40 us; rows `reenable_t90`, `reenable_overshoot`); the trim bench prints `t_rdy_us` (row `t_rdy`, 1.5 us); bench `bias` prints vz, vzk and the held nodes at rdy | R5_RESULT |
| R6 | the frequency law ignores Gm compression at the fixed amplitude | bench `cdta` prints Gm at 10 uA peak at the 14.6, 31 and 81 uA tails (`gm14_us`, `gm_us`, `gm81_us`); bench `range` at every corner; the model that takes this Gm is not built yet (pending `model`) | R6_RESULT |
| R7 | measurements never test for settling | `tools/wave.py` takes steady figures only after the cycle peaks hold +-1 % for 5 us with no drift, else "not settled"; tests `test_decaying_envelope_fails` and `test_slow_drift_inside_band_fails` in `tests/test_wave.py` | passes: both records fail with "not settled" (pytest in CI) |

## Second review of the plan

| case | finding | test or run in this project | result |
|---|---|---|---|
| 1 | No row limits the output amplitude, so a wrong excitation current passes sign-off: a rectifier losing a quarter of its average would settle io1 near 26 uA with every row met | project rows `trim_amp` (trim.amp_ua, 19 to 21 uA, every corner) and `phase_amp` (phase.amp_ua, the same over the 40 mismatch samples); bench `ampl` prints `rect_err_pct` (row `ampl_rect`, +-3 %) | CASE1_RESULT |

The case held for the plan: its rows judged frequency, distortion, phase, start and current, and
none the amplitude that the excitation driver receives. It also held for this design's first
cut of the rectifier, which settled 43 % high (docs/failures.md, ampl).
