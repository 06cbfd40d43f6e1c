=========================================
design_review.rst: faults and their tests
=========================================

1. Review table
===============

Each fault found at the reviews of the plan, with its severity, the fix, the test or run that
covers it and its result. "Run C9" is the clean-clone run named under Results in the README
(commit a935cd3), "run C8" the one before it (commit 0910de0); "run R3" is the first release's
sign-off run (commit 7d9fdbc).

====  ========  ===========================================  ================================  ===========================================
id    severity  fix                                          test or run                       result
====  ========  ===========================================  ================================  ===========================================
R1    high      z nodes and OTA reference at VZ above VCM    bench cdta, rows                  118 mV at ss_cold and 63.7 mV at ss_hot's
                                                             cdta_tail_margin and              code-255 tail (met, run C9, extracted
                                                             cdta_tail_margin_255              cells)
R2    high      cascoded DAC copies it2, it3, ita            bench dac, row dac_copy; trim     met in run C9 at every corner (0.86 % at
                                                             bench tail currents               most)
R3    high      delta range -20 to +10 % with lag counted    rows delta_margin, ampl_delta_*   delta_margin met at every corner;
                                                                                               ampl_delta_high 11.9 % at least (met, run
                                                                                               C9)
R4    high      integrator preset, soft start                rows start_time, start_overshoot  start_time met (6.6 us at most); overshoot
                                                                                               2.97 % at most (met, run C9)
R5    high      held start, self-timed rdy                   bench reenable, row t_rdy         t_rdy met (0.90 us at most, run C9); the
                                                                                               second start 8.02 us late at ss_hot and
                                                                                               0.84 us early at ss_cold (run C9, met in
                                                                                               run C8), open
R6    medium    Gm at the regulated amplitude                bench cdta, bench range           code 255 gives 8.18 MHz or more, code 0
                                                                                               3.24 MHz or less (met, run C9); model
                                                                                               pending
R7    high      settled window or "not settled"              tests/test_wave.py                passes (pytest in CI)
R8    medium    no code-scaled CDU; limit the large state    bench recover, row recover_time;  recover 8.2 to 12.5 us, no settled record
                                                             row idd                           at ss_cold (run C9, met in run C8), open;
                                                                                               idd 1.164 mA at tt (met, run C9)
R9    high      detector rejects DC; servo preset            row detector_dc; phase bench      detector_dc 32.8 to 40.3 %, open; 12 of 40
                                                             over 40 samples                   samples give no figure (run C9)
R10   high      search starts after the amplitude settles    trim bench, make trim-mismatch    f_trim met at every corner in run C9 (4.989
                                                                                               to 5.014 MHz)
R11   high      servo sign +(K/s) v2 into node 1             bench stability (servo loops)     91.0 to 92.5 deg at every corner (run C9)
R12   high      rdy windows of at least 6 sigma              row t_rdy_mismatch (40 samples)   met: rdy in every sample, 0.94 to 0.98 us
                                                                                               (run C9)
R13   medium    io1/io2 balance row on transistors           trim bench amp_ratio_db           -0.25 to -0.30 dB over the corners (run C9)
C1    high      amplitude rows                               row amplitude, phase_amp          19.66 to 20.62 uA over the corners (met,
                                                                                               run C9); phase_amp 14 of 28 figures inside,
                                                                                               open
M1    high      detector DC rejection and node DC servos     bench offset, phase bench node    offsets -8.07 to 11.48 uA and -3.75 to 4.35
                                                             and output DC, row detector_dc    uA (met, run C9); detector open
M2    high      wide rdy windows                             row t_rdy_mismatch                met (run C9)
M3    high      every loop at 45 deg                         bench stability, loop_stability   rectifier inputs 30.4 to 42.1 deg, open
                                                                                               after three attempts; all else 48 deg or
                                                                                               more (run C9)
M4    high      detector monotonic; large state limited      bench recover                     met at three corners, no settled record at
                                                                                               ss_cold (run C9), open
====  ========  ===========================================  ================================  ===========================================
