Missed oscillator pulses in the period measurement
==================================================

The search's transistor runs now and then read a steady period 20 to 30% long
(for example 745 us against 590 us around it at trial 136, 150 Hz, tt).

Cause
-----

The period was taken from osc_out's rising edges. The output pulse is about
1 us and the transient's largest step was 1.5 us, so a pulse could fall
between two saved points and one period read as two.

Fix
---

The periods are taken from the voltage across C_osc, which rises for the
whole period and which the reset shorts to zero, at half of its
95th-percentile swing. Its fall is seen whatever the step. The capacitor's
lower plate (bot) moves by tens of millivolts between periods, so the ramp
node alone against ground is no reference.

An earlier version of this note gave readings of ff mismatch sample 5 (463 us
at trial 128, 606 us at trial 96) as evidence for this fix. Those came from
ngspice run directly on the kept deck, without signoff's start-up file, which
draws another mismatch sample, and they were read under trapezoidal integration, which rings at the
reset (doc/notes/oscillator_mismatch_periods.rst). They are withdrawn.
