Model: the oscillator's period
==============================

A period of C_osc V_th / I plus the comparator delay and a reset measured as
the switch's closed time read 3.1% short at the typical code and 5.9% short
at twice that code (tt, 150 Hz). These figures come from lab scripts that
ran the model's blocks and the transistor search in one ngspice process, not
from signoff sim.

Cause: about 17 us of each period do not scale with the current. After each
reset, bot and vth recover from the charge that the reset dumps on them, the
comparator's input load grows near the threshold, and its offset and own
delay move the decision. A linear fit of the ramp does not find these, since
the ramp is not straight at either end.

Fix: the model's reset time is the period less the straight ramp and the
delay, measured on two periods of the transistor oscillator at the typical
code. The model then reads +0.39%, 0.00% and +0.09% at half, one and two
times the typical code.

A second slip: the delay was first timed from the ramp's crossing of vth. At
ss and 50 Hz with 0.75 nA the comparator decided a few mV below vth, the ramp
never crossed it, and the run failed. The delay is now timed from the
comparator's own output edge.

Reproduced with ``signoff sim signoff/ligaf.toml calibrated --corner ss
--samples 0 --at fsel=50`` on a copy of the project with the delay timed from
the crossing of vth again: the run fails with "trial 90: 0 threshold
crossings in 0.0069083 s, two needed". With the fix the same row is met
(CI run of 2026-12-25).
