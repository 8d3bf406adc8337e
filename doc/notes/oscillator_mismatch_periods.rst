Irregular oscillator periods in mismatch samples at ff
======================================================

In CI, fc_cal missed its limit in two of 54 runs, both at ff and the 150 Hz
setting: +20.7% in mismatch sample 5 and +8.4% in sample 6. In sample 5 the
search read a first period of 530 us and a steady period of 722 us at trial
96, kept bit 5 and ended at code 96 where about 80 was due.

Cause
-----

Trapezoidal integration at the oscillator reset. The reset shorts C_osc in
about a microsecond, a few time steps at 1.58 us, and trapezoidal integration
is not L-stable, so the voltage across C_osc rang to -0.26 V instead of 0 V.
The next ramp then took two periods. Our first reading of the case came from
reruns of the deck by hand, without signoff's ngspice start-up file, which
draw another mismatch sample from the same seed, so they studied another
circuit and blamed the comparator.

Fix
---

Every transient runs with gear (the configuration's spice options). With it
the same sample never dips below 0 V across C_osc. The reruns through
`signoff sim` on today's circuit are in the records of the calibrated bench
(doc/records.rst), and the search's maximum step is checked by the
period_step bench (doc/notes/oscillator_period_drift.rst).
