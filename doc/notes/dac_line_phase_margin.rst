Phase margin of the first line driver
=====================================

The first cut of the driver sank the line through an nfet mirror fed by a
single pfet MG1 on ibdac, with a phase-advance path (a 1.2 pF MIM from ibdac into an
lvt diode, mirrored eight times onto MG1's output) to make up for two
integrating nodes, ibdac and the 50 pF line. dac_line at 150 Hz gave
overshoots of 26 to 28% and phase margins of 40.9 deg (tt), 42.3 deg (ff) and
42.4 deg (ss_cold), against the 45 deg of the dac_line_pm row.

Cause
-----

The line had no conductance of its own while the driver ran, only the sink
and a fixed pull-up, so the loop held two integrators and relied on the phase-advance
path's zero, whose place moved with the corner.

Fix
---

The line diode MGB gives the line a conductance gm_MGB while osc_en is high,
which puts the line's pole at gm_MGB / C_line, above the crossover of the
integrator on ibdac (gm of the reference diode over 3.3 pF of CH and the
devices on ibdac). MGB's units are fixed while the diode's change with the
range, so the margin is lowest at 50 Hz: 60 deg at ff, 64 to 66 deg at tt and
ss, and at 150 and 300 Hz a 10% step of the reference shows no overshoot (``signoff sim
benches/records.toml dac_line``, schematic, iref 0.75 nA).
