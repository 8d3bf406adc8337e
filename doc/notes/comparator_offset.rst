Comparator offset
=================

With four L=0.5 fold source units a side (about 210 nA each) and a 100 um2
mirror, twelve mismatch samples at tt (tt_mm, static trip at 0.49 V) gave a
standard deviation of 1.7 mV, 2.5% of the 0.2 V threshold at 3 sigma.

Cause
-----

A folded input stage passes the mismatch of its fold sources and of its mirror
to the input scaled by their currents over the pair's. The fold sources carry
more than the whole tail, so that ratio is at least 2, and at 0.9 V the pfets
run in weak inversion, where their current mismatch per millivolt is as large
as the pair's. The L=0.5 units held 210 nA on only 200 um2. The clamp diodes
(W=0.42, L=0.5) added their own share, since each sets a 4 nA current on z
from 12 mV of threshold spread.

Fix
---

The fold sources are now fifteen W=100, L=1 units a side (150 nA on 1500 um2),
fed from their own diode, the mirror is four 100 um2 units a side, the tail is
120 nA, and the clamp devices are W=1, L=2. Sixteen samples give a standard
deviation of 1.4 mV, 2.1% of the threshold at 3 sigma, with a mean of -0.2 mV.
The static trip without mismatch is within 0.2 mV of zero at tt, ss and ff.

Open
----

The input pair alone, at 100 um2 a device, contributes 0.77 mV, which is
1.15% at 3 sigma. Reaching 1% for the whole comparator would take about four
times the area on the pair, the fold sources and the mirror, and the larger
pair loads the ramp by about 1 pF more.
