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

The first fix took the ramp node against ground. In CI, ff mismatch sample 5
at the 150 Hz setting, the capacitor's lower plate (bot) moved by tens of
millivolts between periods, most resets stayed above the mid level picked from
the extremes, and the run stopped on "1 oscillator resets". The periods are now
taken from the voltage across C_osc, which the reset shorts to zero, at half of
its 95th-percentile swing. The same sample then reads 463 us at trial 128 and
606 us at trial 96, and tt at code 100 reads 615 us, as the osc bench does.
