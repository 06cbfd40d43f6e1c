Design review of the plan: cases that held
==========================================

Cases of the second review of the plan (read from the plan and the specification; nothing was
simulated for the review) that held for the plan, each in a few words, with what this project
does about it. The project's review table, ``doc/review.md``, carries the same case with its
result and the run that gave it.

Case 1: no row limits the output amplitude
------------------------------------------

The plan judged frequency, distortion, quadrature error, start-up time, overshoot and supply
current, but not the peak current that the excitation driver receives. A detector that reads low
or high settles io1 away from 20 uA with every one of those rows met: overshoot is taken against
the settled value, and t90 only asks when io1 first crosses 18 uA. It held for this design's own
first rectifier too, which settled the output 43 % high (``doc/failures.md``, ampl).

Now judged by the project's rows ``trim_amp`` (the trim bench's ``amp_ua``, 19 to 21 uA at every
corner) and ``phase_amp`` (the phase bench's ``amp_ua``, the same limits over the 40 mismatch
samples), and the detector alone by ``ampl_rect`` (bench ``ampl``, ``rect_err_pct`` within
+-3 %), all in ``signoff/lahqo.toml``.
