DAC bits as wide devices
========================

We first drew each DAC bit as one pfet of 2^k unit widths (W = 0.42 um times
2^k, L = 8 um) to cut the instance count. In a single-device test at tt with
Vsg = 0.5 V, a W = 53.76 um device drew about the current of one 0.42 um unit
instead of 128 units, and W = 0.84 um with nf = 2 failed the model's parameter
check.

Cause
-----

pfet_01v8 carries a strong narrow-width effect: in weak inversion the current
per micron of a 0.42 um device is about a hundred times that of a 64 um one.
A binary DAC only holds its weights if every bit is made of the same unit.

Fix
---

Each bit is now 2^k unit devices (W = 0.42 um, L = 8 um), written as one kit
instance with mult = 2^k. The kit divides each device's threshold spread by
sqrt(W L mult), so the instance draws the spread of the sum of its units.
The 1,530 separate unit instances this replaces took ngspice 2.5 minutes to
read; the DAC now loads in about a second.
