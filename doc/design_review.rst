=========================================
design_review.rst: faults and their tests
=========================================

1. Review table
===============

Each fault found at the reviews of the plan, with its severity, the fix, the test or run that
covers it and its result. "Run C5" is the clean-clone run named under Results in the README
(commit 95c9ed0), "run C4" the one before it (commit b7b6437); "run R3" is the first release's
sign-off run (commit 7d9fdbc).

====  ========  ===========================================  ================================  ===========================================
id    severity  fix                                          test or run                       result
====  ========  ===========================================  ================================  ===========================================
R1    high      z nodes and OTA reference at VZ above VCM    bench cdta, rows                  60.1 mV at ss_cold (met); -49.4 mV at
                                                             cdta_tail_margin and              ss_hot's code-255 tail (run C5, extracted
                                                             cdta_tail_margin_255; range       cells), open
R2    high      cascoded DAC copies it2, it3, ita            bench dac, row dac_copy; trim     met in run C5 at every corner (0.86 % at
                                                             bench tail currents               most)
R3    high      delta range -20 to +10 % with lag counted    rows delta_margin, ampl_delta_*   delta_margin met at every corner;
                                                                                               ampl_delta_high 11.9 % at least (met, run
                                                                                               C5)
R4    high      integrator preset, soft start                rows start_time, start_overshoot  start_time met (9.2 us at most); overshoot
                                                                                               0.41 % at most (met, run C5)
R5    high      held start, self-timed rdy                   bench reenable, row t_rdy         t_rdy met (0.89 us at most); the second
                                                                                               start -0.50 to -0.17 us against the first
                                                                                               (met, run C5)
R6    medium    Gm at the regulated amplitude                bench cdta, bench range           code 255 gives 7.67 MHz or more, code 0
                                                                                               3.22 MHz or less (met, run C5); model
                                                                                               pending
R7    high      settled window or "not settled"              tests/test_wave.py                passes (pytest in CI)
R8    medium    no code-scaled CDU; limit the large state    bench recover, row recover_time;  recover 8.3 to 14.4 us (met, run C5); idd
                                                             row idd                           1.171 mA at tt, met
R9    high      detector rejects DC; servo preset            phase bench over 40 samples;      DC-rejecting detector tried, not kept; 8 of
                                                             ampl bench                        40 samples give no figure (run C5)
R10   high      search starts after the amplitude settles    trim bench, make trim-mismatch    f_trim met at every corner in run C5 (5.001
                                                                                               to 5.011 MHz)
R11   high      servo sign +(K/s) v2 into node 1             bench stability (servo loops)     90.9 to 92.4 deg at every corner (run C5)
R12   high      rdy windows of at least 6 sigma              row t_rdy_mismatch (40 samples)   met: rdy in every sample, 0.94 to 0.98 us
                                                                                               (run C5)
R13   medium    io1/io2 balance row on transistors           trim bench amp_ratio_db           -0.12 to -0.17 dB over the corners (run C5)
C1    high      amplitude rows                               row amplitude, phase_amp          19.67 to 20.64 uA over the corners (met,
                                                                                               run C5); phase_amp 17 of 32 figures inside,
                                                                                               open
M1    high      detector DC rejection and node DC servos     bench offset, phase bench node    servos built; offsets -10.51 to 10.61 uA
                                                             and output DC                     (met) and -7.12 to 4.96 uA (miss in one
                                                                                               sample, run C5); detector open
M2    high      wide rdy windows                             row t_rdy_mismatch                met
M3    high      every loop at 45 deg                         bench stability, loop_stability   rectifier inputs 31.4 to 42.9 deg, open
                                                                                               after three attempts; all else 48.6 deg or
                                                                                               more (run C5)
M4    high      detector monotonic; large state limited      bench recover                     recover 8.3 to 14.4 us at every corner
                                                                                               (met, run C5)
====  ========  ===========================================  ================================  ===========================================
