s1 layout: dummies that LVS keeps or that leak
===============================================

The first extraction of ligaf_s1 did not match: 26 nfet_01v8_lvt in the
layout against 20 in the schematic. A later cut matched but put the section's
natural frequency 3.8% low at ff, 70 C (s1_section bench, no wire
capacitance).

Cause
-----

Signoff drops a dummy only when its drain, gate and source are one net. The
mirror's end gates sat on the rows' diffusion (drain and source on outp,
tailp ... with the gate on ib), and the gm1 end gates had their gate on vss.
Tying the mirror's dummy rows wholly to ib made them droppable, but their
diffusion and gate area then hung on ib and leaked away part of the reference
current at 70 C.

Fix
---

The dummy columns of both arrays are poly over field, 0.6 um beyond the rows'
diffusion ends, and the mirror's dummy rows are diffusion only, on vss, past
the poly bars. The layout then matches. With the ib dummies taken out of that
extracted netlist, f0 at ff had come back to within 0.1% of the schematic's;
the final layout, wires included, is 2.1% under it at ff.
