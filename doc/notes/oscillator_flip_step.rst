Oscillator period against the time step after the change to two ramps
=====================================================================

period_step at tt, 150 Hz gave 0.80% between the search's 400 steps a period
and 1,600 (630.9 against 636.0 us), against a limit of 0.2%.

Cause
-----

Each flip moves the feed node, and with it the DAC copies' drains, from the
threshold to bot within nanoseconds, and a glitch of the steering switches
takes it about 80 mV below bot for a few nanoseconds. The copies' gate line is
a slow nanoamp node that this edge kicks through their gate-drain
capacitance. With steps of 1.6 us and the default truncation tolerance of 7,
the solver resolved the edge differently from a run with steps four times
finer, and the period moved with it.

Fix
---

The oscillator's transients in the search and in the block runs that feed the
model use trtol = 1 (TRUNCATION_TOLERANCE in benches/lib/calibrate.py), as
the osc bench does. That brought 150 Hz to 0.11%, but 50 Hz, whose step of
4.8 us is three times that of 150 Hz, read 0.199%. The flips and the
comparator take the same microseconds at every setting, so the search's step
is also capped at 2 us (LONGEST_STEP_S, scaled with the number of steps for
the finer run). period_step at tt then gives 0.011% (50 Hz), 0.005%
(150 Hz) and 0.003% (300 Hz) (runs period_step_50_cap and
period_step_150_300_cap). The cap lengthens mainly the 50 Hz runs of the
transistor search, by about 2.4 times.
