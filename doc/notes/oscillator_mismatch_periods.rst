Irregular oscillator periods in mismatch samples at ff
======================================================

In CI, fc_cal missed its limit in two of 54 runs, both at ff and the 150 Hz
setting: +20.7% in mismatch sample 5 and +8.4% in sample 6. The other runs lie
within -7.5% and +8%.

Cause
-----

Not found yet. In sample 5 the oscillator's periods at one trial code disagree
with each other: at trial 96 the first period is 530 us and the mean of the
next three is 722 us, while trials 97 to 104 give a smooth 491 to 525 us. The
long periods make the search keep bit 5, so the code ends at 96 where about 80
was due. The voltage across C_osc is used for the measurement, so a missed
sample is ruled out; a skipped comparator decision or a slow reset under that
sample's offsets is the next thing to check.

Fix
---

None yet. The row stays on the open list with its best figure.
