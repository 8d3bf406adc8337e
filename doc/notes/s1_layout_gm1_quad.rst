s1 layout: gm1 quad beside a wider mirror
=========================================

The mirror array grew from 124 to 217 um wide with nine units a row. With
the gm1 quad still placed to its right, the quad came to lie under the pfet
loads. In the first, narrower cut of the array the layout script reported
stub clashes between the quad's xp and xn stubs and the loads' cmc stub.
Once the loads were moved to the right of the quad, the cell was 323.5 x
264.8 um (85,678 um2).

Cause
-----

Stubs from below rise to their tracks and stubs from above fall to theirs.
xp and xn have the top tracks of the channel and cmc a lower one, so a quad
stub and a load stub at the same x overlap.

Fix
---

The quad sits under the mirror, right-aligned with it, and shares the bottom
band of the mirror's substrate ring. Its metal3 buses rise over the mirror's
devices, which use metal2 and below, to the channel. Its stubs reach the
channel under the MIM array's last column, clear of the MIM's own stubs and
of the loads'. The cell is 260.1 x 293.3 um
(76,301 um2, against 68,888 um2 with the smaller mirror). The extracted
section is within 1.5% of the schematic's Q and 2.2% of its natural frequency
at tt, ss and ff.
