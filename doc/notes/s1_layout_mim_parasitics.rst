s1 layout: metal4 over the MIM units
====================================

The first LVS-clean s1 put 1.2 pF between outp and outn beyond the drawn
C_out; taking that metal away raised the extracted section's f0 by 4% (127
to 132 Hz at tt).

Cause
-----

Each MIM's top plate was covered by metal4 and contacts over its whole area.
Magic's extraction counts the metal4 to metal3 overlap through the MIM
(84 aF/um2) on top of the MIM device, about 73 fF a 30 x 30 unit.

Fix
---

Each top plate has one 2 x 2 um contact near its left edge, and metal4 only
there and in its tab to the bus. The bus channels also carry only the nets
their column uses, as far up as the last unit, and xp and xn run beside
their own outputs (bootstrapped by the followers) rather than beside vss.
The extracted section is then within 1.5% of the schematic's Q and 2.2% of
its f0 at the three corners.
