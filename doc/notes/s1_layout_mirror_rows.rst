s1 layout: nine units a mirror row
==================================

With the diodes, tails and sinks at 3 x 3 and 3 x 6 units, each mirror row
holds nine units. The first build of these rows failed DRC and then LVS.

Cause
-----

* Magic gave 156 errors "Metal2 spacing < 0.14um (met2.2)" and KLayout 39
  (m2.2) at the rows' left ends. A sink row carries seven nets, and their
  metal2 tracks at a pitch of 0.56 um left 0.11 um between one track and the
  0.5 um via2 pad of the next.
* LVS then found s1's sinks W = 12 in the schematic and W = 8 or 16 in the
  layout. Two rows hold the three strings of one sink, with the middle string
  split at sink3, and the second row had been given the lower half of that
  string again instead of the upper half.

Fix
---

* The tracks are 0.6 um apart, the first 0.35 um above the row's edge, so
  that all seven fit within the 4 um row.
* The second row of each sink carries the upper half (output to sink3) next
  to the third full string. Each row is the mirror image of its partner about
  the reference row.

An earlier try with rows of the 5.66 um unit (doc/notes/section_mirror_units.rst)
also failed LU.2 (16 errors). The middle of each three-row section then lay
just over 15 um from the nearest tap contact. The 4 um rows pass with the
ring and the tap strips where they were.
