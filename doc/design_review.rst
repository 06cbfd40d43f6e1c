=========================================
design_review.rst: faults and their tests
=========================================

1. Review table
===============

Each fault found at the reviews of the plan, with its severity, the fix, the test or run that
covers it and its result. "Run C4" is the clean-clone run named under Results in the README
(commit b7b6437); "run R3" is the first release's sign-off run (commit 7d9fdbc).

====  ========  ===========================================  ================================  ===========================================
id    severity  fix                                          test or run                       result
====  ========  ===========================================  ================================  ===========================================
R1    high      z nodes and OTA reference at VZ above VCM    bench cdta, rows                  6.3 mV at ss_cold, -80.1 mV at ss_hot (run
                                                             cdta_tail_margin and              C4, extracted cells), open
                                                             cdta_tail_margin_255; range
R2    high      cascoded DAC copies it2, it3, ita            bench dac, row dac_copy; trim     met in run C4 at every corner (0.72 % at
                                                             bench tail currents               most)
R3    high      delta range -20 to +10 % with lag counted    rows delta_margin, ampl_delta_*   delta_margin met at every corner;
                                                                                               ampl_delta_high 7.9 % at ss_cold, 9.95 % at
                                                                                               ss_hot, open
R4    high      integrator preset, soft start                rows start_time, start_overshoot  start_time met (9.2 us at most); overshoot
                                                                                               12.1 % at ff_cold, open (run C4)
R5    high      held start, self-timed rdy                   bench reenable, row t_rdy         t_rdy met (1.07 us at most); the second
                                                                                               start 4.0 us faster at ss_cold, open
R6    medium    Gm at the regulated amplitude                bench cdta, bench range           code 255 gives 1.69 MHz at ss_cold and 5.68
                                                                                               at ff_cold, open; model pending
R7    high      settled window or "not settled"              tests/test_wave.py                passes (pytest in CI)
R8    medium    no code-scaled CDU; limit the large state    bench recover, row recover_time;  recover gives no value (run C4); idd 1.160
                                                             row idd                           mA at tt, met
R9    high      detector rejects DC; servo preset            phase bench over 40 samples;      DC-rejecting detector tried, not kept; 34
                                                             ampl bench                        of 40 samples give no figure (run C4)
R10   high      search starts after the amplitude settles    trim bench, make trim-mismatch    f_trim met at every corner in run C4 (4.988
                                                                                               to 5.009 MHz)
R11   high      servo sign +(K/s) v2 into node 1             bench stability (servo loops)     90.9 to 92.4 deg at every corner (run C4)
R12   high      rdy windows of at least 6 sigma              row t_rdy_mismatch (40 samples)   met: rdy in every sample, 0.92 to 1.01 us
                                                                                               (run C4)
R13   medium    io1/io2 balance row on transistors           trim bench amp_ratio_db           -0.12 to -0.16 dB over the corners (run C4)
C1    high      amplitude rows                               row amplitude, phase_amp          19.50 uA at tt, 18.86 at ff_cold (miss, run
                                                                                               C4)
M1    high      detector DC rejection and node DC servos     bench offset, phase bench node    servos built; offsets -12.85 and 8.30 uA
                                                             and output DC                     miss in one sample each; detector open
M2    high      wide rdy windows                             row t_rdy_mismatch                met
M3    high      every loop at 45 deg                         bench stability, loop_stability   rectifier inputs 31.5 to 42.9 deg, open
                                                                                               after three attempts; all else 48.6 deg or
                                                                                               more
M4    high      detector monotonic; large state limited      bench recover                     no value at any corner; at ss_cold the
                                                                                               67 uA state is not left (run C4), open
====  ========  ===========================================  ================================  ===========================================
