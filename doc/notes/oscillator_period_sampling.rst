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

The periods are now taken from the ramp's falls through its mid level. The
ramp rises for the whole period, so its fall is seen whatever the step.
