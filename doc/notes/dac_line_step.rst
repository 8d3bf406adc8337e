Step response of the line driver at a coarse time step
======================================================

The dac_line bench reads the driver's phase margin from the overshoot of its
response to a 1% step of the reference current. At ff, 50 Hz the first runs
gave overshoots of 30 to 149% (phase margin 39 deg and below zero), while the
same response at ss and tt showed 6%.

Cause
-----

Numerical, not the loop. With a maximum step of 20 us the copy current jumped
by up to 3% in single points, at irregular times well after the step (16.6,
18.4 and 21.5 ms), and the bench took its final value from the last point.
Lowering abstol from 1 pA, a quarter percent of the reference here, to 1 fA
removed most of the jumps but not all.

Fix
---

The bench runs with abstol = 1 fA and a maximum step of 5 us. At ff, 50 Hz
the overshoot of a 1% step was then 9.51% at 5 us and 9.50% at 1.25 us
(``--at tmax=1.25e-6``), a phase margin of 59 deg at both steps. Jumps of up
to 0.3% still came at odd times once the line had settled, at 5 us and with
reltol at 1e-4 alike, and gave 30 to 58% of false overshoot in two of twelve
runs. The bench therefore steps the reference by 10%, looks for the peak
within 3 ms of the step, takes the final value as the mean of the last
millisecond, and judges the race on the mean current over the race window.
