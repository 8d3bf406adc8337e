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
ngspice run directly on the deck, without signoff's ngspice start-up file,
which draws another mismatch sample from the same seed, so they studied another
circuit and blamed the comparator.

Fix
---

Every transient runs with gear (the configuration's spice options), and the
search's step is checked by the period_step bench (within 0.1% of a step
four times finer, doc/notes/oscillator_period_drift.rst). Rerun through
``signoff sim`` on today's circuit (s1 extracted, 2026-12-25), ff sample 5
at 150 Hz reads smooth periods from 419 us at trial 128 to 640 us at trial
81, ends at code 81 and lands at +0.09% (``make records``). The ss run at 50
Hz and 1.25 nA, which had ended at code 81 (-7.0%), ends at code 88, -2.4%
(``signoff sim signoff/ligaf.toml calibrated --samples 0``). The circuit has
changed since, so these are not the first circuit's figures.
