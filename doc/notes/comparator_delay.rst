Comparator delay on a slow ramp
===============================

At the 300 Hz setting the ramp rises by 0.65 mV/us. The folded comparator with
a single high-gain node needed 6 to 10 us after the crossing, against a target
of 2 us.

Cause
-----

Before the crossing the high-gain node rests at a rail. After it, the node has
to swing about 0.3 V back to the trip level of the next stage, and the input
pair delivers a current that grows only as gm S t. With 60 nA in the pair and
20 fF on the node that takes several microseconds, and a second unclamped
stage adds the same again.

Fix
---

We hold each gain node (z and w) near a level r1 with two small lvt diodes,
one from avdd through a follower and one to vss, both copies of a replica
stack at 4 nA. Each stage then has a gain of about 15 but never leaves its
linear range, and the next stage trips when the node passes r1. The tail is
160 nA and the comparator takes about 0.55 uA.

Open
----

The delay is now 3.6 to 3.8 us at the 300 Hz slope and 5.5 to 5.6 us at the
150 Hz slope (osc bench, tt, ss and ff), still over 2 us. It moves by less
than 0.2 us between corners, which is under 0.07% of the period, so it costs
no tracking. Halving it would take roughly three times the current.
