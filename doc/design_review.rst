=========================================
design_review.rst: faults and their tests
=========================================

1. Review table
===============

Each fault found at the reviews of the plan, with its severity, the fix, the test or run that
covers it and its result. "Run C15" is the clean-clone run named in the datasheet (commit
6af08fe). A1 and A2 are changes made after the reviews: the comparator runs only while the trim
search counts, to keep its switching out of the running oscillator, and the start from code 128
after reset is kept below the set amplitude.

====  ========  ===========================================  ================================  ===========================================
id    severity  fix                                          test or run                       result
====  ========  ===========================================  ================================  ===========================================
R1    high      z nodes and OTA reference at VZ above VCM    bench cdta, rows                  118.1 mV at ss_cold and 63.7 mV at ss_hot's
                                                             cdta_tail_margin and              code-255 tail (met, run C15, extracted
                                                             cdta_tail_margin_255              cells)
R2    high      cascoded DAC copies it2, it3, ita            bench dac, row dac_copy; trim     met at every corner, 0.86 % at most (run
                                                             bench tail currents               C15)
R3    high      delta range -20 to +10 % with lag counted    rows delta_margin, ampl_delta_*   delta_margin met at every corner;
                                                                                               ampl_delta_high 11.9 % at least (met, run
                                                                                               C15)
R4    high      integrator preset, soft start                rows start_time, start_overshoot  start_time 9.25 us at most (the envelope at
                                                                                               ss_hot), overshoot 1.75 % at most (met, run
                                                                                               C15)
R5    high      held start, self-timed rdy                   bench reenable, row t_rdy         t_rdy 0.94 us at most; the second start
                                                                                               within -0.009 to -0.002 us and 0.28 points
                                                                                               of the first (met, run C15)
R6    medium    Gm at the regulated amplitude                bench cdta, bench range, bench    code 255 gives 8.15 MHz or more, code 0
                                                             model                             3.24 MHz or less; model within 1.16 % of
                                                                                               the transistors (met, run C15)
R7    high      settled window or "not settled"              tests/test_wave.py                passes (pytest in CI)
R8    medium    no code-scaled CDU; limit the large state    bench recover, row recover_time;  recover 7.7, 13.0 and 9.4 us at tt, ss_hot
                                                             row idd                           and ff_cold, no settled record at ss_cold,
                                                                                               open; idd 1.157 mA at tt (met, run C15)
R9    high      detector rejects DC; servo preset            row detector_dc; phase bench      detector_dc 32.8 to 40.2 %, open; 5 of 40
                                                             over 40 samples                   samples give no figure (run C15)
R10   high      search starts after the amplitude settles    trim bench, make trim-mismatch    f_trim 4.987 to 5.006 MHz at every corner
                                                                                               (met, run C15)
R11   high      servo sign +(K/s) v2 into node 1             bench stability (servo loops)     91.0 to 92.5 deg at every corner (run C15)
R12   high      rdy windows of at least 6 sigma              row t_rdy_mismatch (40 samples)   met: rdy in every sample, 0.94 to 0.98 us
                                                                                               (rdy bench, run C15)
R13   medium    io1/io2 balance row on transistors           trim bench amp_ratio_db           -0.23 to -0.29 dB over the corners (run
                                                                                               C15)
C1    high      amplitude rows                               row amplitude, phase_amp          19.66 to 20.62 uA over the corners (met,
                                                                                               run C15); phase_amp 15 of 35 figures
                                                                                               inside, open
M1    high      detector DC rejection and node DC servos     bench offset, phase bench node    offsets -10.96 to 8.16 uA (met) and -7.39
                                                             and output DC, row detector_dc    to 8.06 uA (2 of 40 outside +-7 uA, open,
                                                                                               run C15); detector open
M2    high      wide rdy windows                             row t_rdy_mismatch                met (run C15)
M3    high      every loop at 45 deg                         bench stability, loop_stability   rectifier inputs 30.4 to 42.1 deg, open
                                                                                               after three attempts; comparator input loop
                                                                                               40.8 to 47.5 deg with the comparator off;
                                                                                               all else 48 deg or more (run C15)
M4    high      detector monotonic; large state limited      bench recover                     met at tt, ss_hot and ff_cold, no settled
                                                                                               record at ss_cold (run C15), open
A1    medium    comparator on only while the search runs     bench zcd, trim bench, logic      comparator 20.3 uA while off at tt; trim
                (pin osc_en)                                 bench                             met at every corner; osc_en checked in the
                                                                                               cocotb bench (run C15)
A2    high      kick 1.35x, slower tail ramp, start state    bench start at code 128; bench    0.83 % at most, 0.40 % at ff 1.9 V 85 C;
                reset with en low                            reenable                          re-enable met (run C15)
====  ========  ===========================================  ================================  ===========================================
