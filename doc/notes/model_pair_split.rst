Model: the pair's split between two common modes
================================================

The model read the calibrated cutoff 1.0 to 1.4% high at ss, against 0.3 to
0.5% at tt and -0.1 to +0.3% at ff (model_err_pct, nominal runs of
calibrated, s1 extracted).

Cause
-----

Each tail of a section carries one input device and one feedback device. The
input device's gate sits at vcm and the feedback device's at the section's
own output, whose common mode the CM loop holds a few millivolts lower (ss,
150 Hz, code 100, schematic: 0.4935 against 0.4843 V). The two devices then
share the tail unequally, by about 1.3 to 1 at ss and 0 C and 1.2 to 1 at tt,
and the tail moves with the differential signal. The model took the mean of
the devices' gm as the pair's transconductance. With a tail that holds its
current, the pair passes twice the harmonic mean of the two gm from either
gate, which at ss is 1.7% below the mean. A fit of each section's .ac to a
biquad, made before the fix, put the first section's model f0 and Q 1.1 and
1.2% high at ss, and 0.3 and 0.6% high at tt, while the second section, whose
two gates sit at nearly one common mode, read the same at every corner.

Fix
---

The model takes the pair's transconductance from each gate with its tail
(``benches/lib/blocks.py``, ``_pair``). With G = gm + gmbs + gds of a device
and g_t the tail's own conductance, D = G_in + G_fb + g_t, the current into X
is gm_in (1 - (G_in - G_fb)/D) from the input and gm_fb (1 + (G_in - G_fb)/D)
from the output, and the section's response uses each for its own path.

After the fix, ``signoff sim signoff/ligaf.toml calibrated --corner ss,tt,ff
--samples 0 --at fsel=150`` (2026-12-25, s1 extracted, the other blocks from
their schematics) gives model_err_pct of -0.11 to -0.05% at ss, -0.03 to
-0.01% at tt and -0.21 to -0.20% at ff.

The section_fit bench now makes the same fit at the typical code (``signoff
sim benches/records.toml section_fit --corner tt,ss,ff --at fsel=50,150,300``,
2026-12-25, s1 extracted). The model's first section lies within -0.29 to
-0.11% of the transistors in f0 at every corner and setting, and within 0.8%
in Q at 150 and 300 Hz, but reads Q 2.5 to 2.6% high at 50 Hz. The second
section reads its f0 0.4 to 0.9% high and its Q 0.2 to 0.7% low. Both are
open: the first looks like a conductance at X that does not scale with the
current, the second does not depend on the corner.
