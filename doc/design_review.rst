=========================================
design_review.rst: faults and their tests
=========================================

1. Review table
===============

Each fault found at the reviews of the plan, with its severity, the fix, the test or run that
covers it and its result. "Run C2" is the clean-clone run named under Results in the README
(commit baf2756); "run R3" is the first release's sign-off run (commit 7d9fdbc).

====  ========  ===========================================  ================================  ===========================================
id    severity  fix                                          test or run                       result
====  ========  ===========================================  ================================  ===========================================
R1    high      z nodes and OTA reference at VZ above VCM    bench cdta, rows cdta_tail_margin no value in run C2 (the bench reads device
                                                             and cdta_tail_margin_255; range   names that the extracted OTA renames); R3:
                                                                                               14.5 mV at ss_cold, -67.6 mV at ss_hot, open
R2    high      cascoded DAC copies it2, it3, ita            bench dac, row dac_copy; trim     met in run C2 at every corner
                                                             bench tail currents
R3    high      delta range -20 to +10 % with lag counted    rows delta_margin, ampl_delta_*   delta_margin met at tt and ff_cold, no value
                                                                                               at 1.7 V; ampl_delta_high 7.9 % at ss_cold,
                                                                                               open
R4    high      integrator preset, soft start                rows start_time, start_overshoot  3.7 % at tt, 9.5 % at ff_cold; no value at
                                                                                               1.7 V (run C2)
R5    high      held start, self-timed rdy                   bench reenable, row t_rdy         t_rdy 0.74 us at tt; no value at 1.7 V
R6    medium    Gm at the regulated amplitude                bench cdta, bench range           range met at tt and ff_cold; model pending
R7    high      settled window or "not settled"              tests/test_wave.py                passes (pytest in CI)
R8    medium    no code-scaled CDU; limit the large state    bench recover, row recover_time;  large state ended by the tail-1 clamp at
                                                             row idd                           tt, not settled in 27 us; idd 1.154 mA
R9    high      detector rejects DC; servo preset            phase bench t90 and overshoot     DC-rejecting detector not finished; 23 of
                                                             over 40 samples; ampl bench DC    40 samples give no figure (run C2)
R10   high      search starts after the amplitude settles    trim bench, make trim-mismatch    start at 14 us after enable; trim at tt
                                                                                               4.988 MHz, code 64; two mismatch samples
                                                                                               failed (no oscillation)
R11   high      servo sign +(K/s) v2 into node 1             bench stability (servo loops)     91 deg at tt, crossings near w0/240 and
                                                                                               w0/1470
R12   high      rdy windows of at least 6 sigma              row t_rdy_mismatch (40 samples)   met: rdy in every sample, 0.89 to 0.98 us
R13   medium    io1/io2 balance row on transistors           trim bench amp_ratio_db           printed (-0.13 dB at tt); its row is not
                                                                                               yet written
C1    high      amplitude rows                               row amplitude, phase_amp          19.47 uA at tt, 18.85 at ff_cold (miss)
M1    high      detector DC rejection and node DC servos     bench offset, phase bench node    servos built (offset rows: node 1 met,
                                                             and output DC                     node 2 -7.06 uA miss); detector open
M2    high      wide rdy windows                             row t_rdy_mismatch                met
M3    high      every loop at 45 deg                         bench stability, loop_stability   37.8 deg at tt (rectifier input), -121.8 at
                                                                                               ff_cold (vz follower, tails closed), open
M4    high      detector monotonic; large state limited      bench recover                     tail-1 clamp ends the 69 uA state; recovery
                                                                                               not within 20 us, open
====  ========  ===========================================  ================================  ===========================================
