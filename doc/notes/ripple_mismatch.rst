Ripple spread with mismatch
===========================

In CI, ff mismatch sample 3 at the 150 Hz setting read 1.305 dB of ripple
against 1.2 dB, where the nominal run reads 0.78 dB.

Cause
-----

We kept the threshold draw of one group of devices at a time and switched it
off for every other device (the method of the mismatch_groups bench: the
kit's fet subcircuit copied without its draw), at ff, 150 Hz and the typical
code, 30 samples each. Ripple spread with every draw was 0.21 dB sigma
(0.58 to 1.34 dB). By group: s1's reference diode and tails 0.13 dB, s2 0.11
dB, the DAC 0.08 dB (the copy ratio of s1 to s2 moves the sections' natural
frequencies apart), s1's follower sinks 0.06 dB and the CM feedback 0.02 dB.
s1's pairs, loads and followers gave under 0.002 dB. Q1 follows the ratio of
tail to sink current, and s1's tail was one 64 um2 unit.

Fix
---

s1's reference diode and both tails are now 2 x 2 units of W = 4, L = 16 (256
um2 each), and each follower sink 4 series x 2 parallel units (512 um2), at
the same densities. s2 got 2 x 2 units for its reference, tails and sinks.
Run the same way, the ripple sigma at ff fell to 0.14 dB, with s1's tails at
0.06 dB and its sinks at 0.01 dB. That was the first attempt.

The second attempt made the DAC's units four times larger, which took the
DAC's share at tt from 0.11 to 0.07 dB but kept the DAC's gate line from
settling after power-up (doc/cutoff_budget.rst), so it was taken back. With
the first fix alone, the 30-sample records at 150 Hz still gave 0.21 to 0.23
dB sigma and six of 90 samples above 1.2 dB.

A finer split at tt (mismatch_groups, groups 10 to 15) put nearly all of the
DAC's 0.11 dB on the two filter copies, whose ratio sets s1's natural
frequency against s2's, and most of s2's 0.10 dB on its reference diode and
tails (0.10 dB) rather than its sinks (0.02 dB), pairs, loads or followers
(under 0.01 dB each).

The third attempt joins the two filter copies and both sections on one bias
line (ligaf_filter now has one bias port, ib). The two reference diodes
average, every tail and sink of both sections mirrors from the same gate, and
the copy ratio no longer enters. At tt and the typical code the ripple sigma
with every draw fell from 0.18 to 0.07 dB, and the filter copies' share from
0.11 to 0.006 dB (mismatch_groups, 30 samples a group, 2026-12-25). The
30-sample records (doc/records.rst) give the ripple that is left.
