Section mirrors: a larger unit moved the bias line
==================================================

The first cut of the larger reference diodes, tails and follower sinks used a
new unit of W = 5.66, L = 11.32, twice the area of the 4/16 unit at the same
W/L, as 2 x 4 units for each diode and tail and 2 x 8 for each of s1's sinks.
With 0.82 nA forced into ib (the s1_section deck on the schematic, tt), the
ib line settled 3.7 mV lower (0.2608 V against 0.2645 V), s1's outputs sat
8.6 mV lower, and the section's natural frequency fell by 2.9% (134.3 Hz
against 138.3 Hz).

Cause
-----

The kit's nfet_01v8_lvt models are binned by width and length, so the new
unit needs another Vgs at the same current density. ligaf_cmfb biases its
tail from the same ib gate line, so its current fell by about 11%. The
outputs' common mode then moved, and with it the balance of the gm1 pairs,
whose second gate is the section's own output.

Fix
---

We kept the 4/16 unit and used 3 x 3 units for each diode and tail, 3 x 6 for
each of s1's sinks and 3 x 3 for each of s2's. That is 2.25 times the earlier
area, where exactly twice cannot be reached with a whole number of equal
units at the same W/L.

At the same forced current the ib line moves by 0.5 mV, the tails carry 0.3%
more current and s1's sinks 1.4% less. The sinks sit at the output, about
0.18 V above the diode's drain. Their longer stacks spread that extra drain
voltage over more units, so a sink now carries 1.8% more than half the
diode's current instead of 3.3%. The section's natural frequency is 0.7%
lower and its Q 0.4% higher than before (137.3 Hz and 2.995 against 138.3 Hz
and 2.983, schematic, tt).
