Input common mode against vcm
=============================

With the inputs at a fixed 0.45 V, ripple at code 100 was 1.9 dB at ss and
2.5 dB at ff, although tt showed 0.5 dB.

Cause
-----

Each gm1 pair compares its input with the section's own output on one tail, so
the input's common mode must equal the output's, which the CMFB holds at vcm.
vcm tracks the pairs' Vgs and moves from 0.39 V (ff) to 0.49 V (ss); a 50 mV
difference tilts the tail current to one side and raises Q.

Fix
---

vcm is now an output of the ligaf top level, and the driving stage sits on it.
Every bench drives the inputs from vcm through its source impedance. Ripple at
code 100 is then 0.45 to 0.56 dB at the three corners (filter probe, schematic).
The bias leg was also cut from four pfet units to two, so that vcm is 0.45 V at
tt with the kit's signoff models.
