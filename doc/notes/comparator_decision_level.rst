Comparator decision level in the block runs
===========================================

The calibrated bench failed at ss, 50 Hz and iref 1.25 nA with "trial 100:
no comparator decision before the first flip" (``signoff sim
signoff/ligaf.toml calibrated --corner tt,ss,ff --samples 0 --at
fsel=50,150,300``, 2026-12-25, two banks and the driven DAC line).

Cause
-----

The block runs took the comparator's decision where its output crossed half
its swing. The output rises slowly at these currents, and the level shifter
trips near 0.3 V. In the failing case the output was at 0.29 V when osc_out
flipped and crossed half its 0.75 V swing 0.4 us later, so no decision came
before the flip.

Fix
---

The decision is now taken where the comparator's output leaves its rail, at
a tenth of its swing (``benches/lib/blocks.py``). The model's period does
not change, because the delay and the time outside the ramp together make up
what the transistor oscillator shows; only their split moves. The same run
at ss and 50 Hz then passed, with the delay term at 0.33% of the period at
0.75 nA.
