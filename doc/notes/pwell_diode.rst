Follower p-well diode
=====================

With the signoff header, each section drew about 0.9 uA from avdd and the
filter's cutoff at code 100 fell to 57 Hz at the 150 Hz setting.

Cause
-----

The follower's isolated p-well was modelled with diode_pw2nd_05v5, which is
the n+ to p-well junction, and its area and perimeter were given in square
microns and microns. The kit's diode models take square metres and metres, and
the scale option does not reach a diode's area, so the junction was 50 m2.

Fix
---

The well is now the kit's parasitic p-well to deep n-well diode
(model__parasitic__diode_pw2dn). The schematics give its area and perimeter
in m2 and m (the listings, since removed, gave um2 and um and tools/mksch.py
converted them). The whole filter with bias and DAC then draws 11.6 nA from
avdd at tt, calibrated at 150 Hz (power bench, schematic).
