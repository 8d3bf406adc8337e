s1 layout: diffusion too far from a tap
=======================================

Magic's full rules gave 35 errors "N-diff distance to P-tap must be < 15.0um
(LU.2)" in the tail and sink mirror, whose nine rows stood 45 um tall inside
one substrate ring.

Cause
-----

The middle rows' source and drain regions lay over 15 um from the ring's tap
contacts, and the shared poly columns left no room for a tap between rows.

Fix
---

The poly columns are cut into three sections (rows 1-3, the reference row,
rows 5-7), each with its own poly bar and ib contact, and a p-tap strip on vss
runs across the array between the sections.
