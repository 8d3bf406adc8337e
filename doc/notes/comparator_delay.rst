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
120 nA and the comparator takes about 0.4 uA.

Open
----

From the ramp crossing vth to the comparator output at avdd/2, the delay is
now 3.7 to 4.3 us at the 300 Hz setting and 3.5 to 5.0 us at 150 Hz (osc
bench at code 100, tt, ss and ff), still over 2 us. At 300 Hz it moves by
0.6 us between corners, 0.2% of the period. Halving it would take roughly
three times the current.
