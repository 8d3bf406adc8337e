Ripple off centre over settings and corners
===========================================

With s1 extracted, nominal ripple spanned 0.62 to 0.92 dB over settings and
corners, so no trim could hold the span and three sigma of mismatch inside
the 0.2 to 1.2 dB window.

Cause
-----

The section_fit bench fits each section's .ac in the whole filter to a biquad
at the typical code (``signoff sim benches/records.toml section_fit --corner
tt,ss,ff --at fsel=50,150,300``, 2026-12-25, s1 extracted). s1 sits at its
design Q of 2.94 at tt and 150 Hz, so the excess ripple is not s1's. The
second section's natural frequency was 1.2% high against s1's (ratio 0.5857
against the Chebyshev's 0.5789) and its Q 3.3% high (0.7285 against 0.705).
The ripple moves about 0.14 dB for 1% of that ratio and 0.05 dB for 1% of
either Q. The cascades of the nine fitted pairs give 0.67 to 0.90 dB, close
to the 0.62 to 0.92 dB of the calibrated runs.

Over the settings the ratio falls 0.65% and s2's Q 1.2% from 50 to 300 Hz
(tt), and over the corners the ratio moves by +-1.3% (0.574 at ff to 0.594 at
ss). The pairs' and followers' gm/I, read in the same runs, fall alike in both
sections (s1 and s2 within 0.5% of each other from 50 to 300 Hz), so the
inversion level is not what moves the ratio. The remaining mechanism is not
yet found.

Fix
---

s2's floating C_int is trimmed from 16.0 to 16.35 pF (C13 and C14, 21.05 um
square), which raises its C_x by 2%. That lowers its natural frequency by 1%
and its Q by 1%, and the fitted cascades then read 0.60 to 0.73 dB over the
nine cases (span 0.13 dB, middle 0.66 dB). The trim was chosen by scaling the
fitted biquads over a grid of C_x and C_out steps, and the rerun of the same
bench with the trimmed s2 confirmed it. The calibrated ripple rows at every
corner and the records carry the check with the calibrated code.
