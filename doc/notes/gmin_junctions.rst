Simulator conductance across the junctions
==========================================

At 50 Hz the model read s1's Q 2.5% above the transistors' at every corner,
while it followed within 0.8% at 150 and 300 Hz (section_fit, s1 extracted).

Cause
-----

ngspice puts gmin (1 pS by default) across every junction of every
transistor. s1's X node touches twelve junctions in the extracted netlist,
where each finger is its own device, and four in s2's schematic. At 50 Hz
the channels at X conduct only about 68 pS, so 12 pS of gmin was a fifth of
the conductance that sets the section's losses. The kit's junctions under
reverse bias conduct far less, so the transistor runs were too pessimistic
on Q at the lowest setting and the ripple there read low.

Fix
---

Every simulation now runs with ``gmin=1e-15`` (``[spice]`` options of
signoff/ligaf.toml). The model takes the junctions' conductance at X from the
operating point along with the channels' (``gbd`` and ``gbs`` in
``benches/lib/blocks.py``), so it follows whatever the simulator carries.
With both, ``signoff sim benches/records.toml section_fit --corner tt --at
fsel=50`` (2026-12-25) put the model's s1 Q within -0.2% of the transistors'.

The lower gmin raised s1's Q at 50 Hz by 2.7% (tt) and the ripple there by
about 0.19 dB, which widened the ripple's span over settings to 0.28 dB
before s2 was trimmed again (see the note on the ripple's span).
