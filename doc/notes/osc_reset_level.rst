Reset level of the ramp
=======================

The plan reset the ramp to a level set by a stack of wide lvt devices, with
vth from a matching stack of narrow ones.

Cause
-----

A stack biased by a few nanoamps has an impedance of about 20 Mohm, so 10 pF
settles onto it with a time constant near 200 us. A reset pulse of 1 to 3 us
leaves the ramp tens of millivolts above the level, and the first period after
the long reset of the settle step would differ from a steady one.

Fix
---

The reset switches short the plates of C_osc, whose bottom plate (bot) carries
I_osc to vss in both phases through an lvt diode. Every ramp therefore starts
from zero across the capacitor, settled within the pulse. The threshold cells
stand on bot, so vth follows bot. The plates sit between 0.2 and 0.55 V, where
a pfet with its gate at 0 V has almost no drive, so the switches are lvt nfets
driven to dvdd. Open, their Vgs is minus bot, and the two leak 0.3 pA at ff,
70 C with gmin at 1e-15 (the default gmin of 1e-12 alone shows 1.1 pA). A 1.8 pF capacitor on bot keeps the charge of the ramp node at each
reset from moving bot, so the first period is within 1.5% of a steady one.
