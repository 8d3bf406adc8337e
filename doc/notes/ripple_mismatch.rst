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
0.06 dB and its sinks at 0.01 dB. The DAC's units were then made four times
larger (doc/cutoff_budget.rst), which took the DAC's share at tt from 0.11 to
0.07 dB. The 30-sample records (doc/records.rst) give the ripple that is left.
