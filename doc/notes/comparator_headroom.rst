Comparator headroom at 0.9 V
============================

The first comparator was a two-stage amplifier with an nfet input pair and a
pfet mirror load. At the input level of the oscillator (vth between 0.45 and
0.54 V) it fired when the ramp was still 75 mV under vth, at tt and 1.0 V.

Cause
-----

A pfet_01v8 at the densities of a nanoamp comparator needs 0.65 V of Vsg at
tt and 0.75 to 0.85 V at ss, 0 C. With the mirror diode on top, the pair's
drains sit near 0.1 V at ss and 0.9 V, below the tail node, so the pair and
its tail run in triode and the stage has no gain near the crossing.

Fix
---

We folded the input branch. Pfet current sources, which need only 0.1 V, feed
the pair's drains, and pfet cascodes with their gates on vss carry the
difference down to an lvt mirror near vss. The cascodes are L=0.25 devices so
that the fold nodes stay 0.1 V under avdd at ss, 0 C. The bias diode (MB1) is
wide enough to leave the bias block's sink 0.13 to 0.16 V at 0.9 V.
