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

Over the settings the ripple falls from 50 to 300 Hz by 0.08 to 0.10 dB at
every corner. The cause is the inversion level. Each section's pair devices
(W/L = 8/16) run at eight times the inversion coefficient of its followers
(8/2), so as the bias current rises with the setting the pair leaves weak
inversion first. From 50 to 300 Hz at ss, gm/I of s1's pair falls 6.0%
(34.8 to 32.7) and of its follower 1.5% (34.7 to 34.2), and s1's Q, which
rests on the ratio of the two, falls 4.5% (2.92 to 2.79). s2 moves alike but
less. The model carries the same gm/I and follows within 0.5% of Q at every
setting. Over the corners the ratio of the sections' natural frequencies
moves by +-1.3% (0.565 at ff to 0.579 at ss at 150 Hz). A pair and follower
at one inversion level would remove the setting term. A follower of 1/2
would need about n Vt ln 8, some 75 mV, more of Vgs at X, where there is
little room at 0.9 V, so that change was not tried.

Fix
---

s2 is trimmed so that the ripple's two peaks trade places across the cases
and the span narrows. Its floating C_int goes from 16.0 pF (first circuit) to
16.84 pF (C13 and C14, 23.55 um square) and its C_out from 18.23 to 18.61 pF
(C32 and C33, 9.55 um square). That lowers s2's natural frequency by about
1.5% and raises its Q by about 0.5%. A trim of s1's Q alone cannot centre the
span, because once s1's peak falls the lower peak, which s2 and the ratio
set, holds the ripple. The trim was chosen from the fitted biquads of
``signoff sim benches/records.toml section_fit --corner tt,ss,ff --at
fsel=50,150,300``, scaled over a grid of C_x and C_out steps, and the same
bench with the trimmed s2 (run ``section_fit_gmin2``, 2026-12-25, s1
extracted, gmin 1e-15, section mirrors at 3 x 3 units) gives these cascades
of the fitted sections at the typical code, in dB:

=========  ======  ======  ======
Corner     50 Hz   150 Hz  300 Hz
=========  ======  ======  ======
tt         0.692   0.640   0.599
ss         0.680   0.626   0.581
ff         0.716   0.671   0.635
=========  ======  ======  ======

The span is 0.135 dB and its middle 0.649 dB, so every case lies within 0.55
to 0.75 dB at the typical code. At the calibrated code the nominal ripple of
the merged circuit reads 0.56 to 0.80 dB over the locked corners, crossings,
settings and irefs (clean-clone CI run and doc/crossings.rst, 2026-12-25).
ss at 300 Hz lies above 0.75 dB at 0.76 to 0.80 dB. There the search ends
far above the typical code, which section_fit does not cover, so the cause
is not shown. With mismatch the records
put every corner within 0.46 and 0.93 dB at 3 sigma (doc/records.rst).
