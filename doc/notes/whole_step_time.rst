Whole-step bench time
=====================

whole_step took 22.6 CPU-minutes of CI for its three runs, each from an avdd
ramp through the logic's 10 ms wait to the first decision at 13.1 ms.

Cause
-----

The simulated time is set by the logic, not by the bias. The 10 ms wait is
the RTL's own count (WAIT_CYCLES), so a run that starts from a settled bias
still simulates the wait, and an earlier try of that start saved no time.
Most of the cost is the events of the clock and the oscillator, where the
step falls far below its cap.

Fix
---

The transient's largest step went from 2 to 4 us. With the merged circuit
(two ramps, driven DAC line, gmin 1e-15), ``signoff sim signoff/ligaf.toml
whole_step --corner tt,ss,ff`` (2026-12-25) gave the same result at both
steps at every corner: ten edges in the window, bit 7 cleared, step_ok 1.
The 2 us run was made on a copy of the tree with the old step. The three
runs took 13.1 CPU-minutes at 4 us against 14.4 at 2 us, both with six runs
sharing the machine, so the saving is about 9%.

The cap went to 1 us when the oscillator's self-checks came in. At 4 us and
chgtol 1e-16, whole_step at ff flipped the latch with no decision, and a
2 us cap did the same in the search's transient
(doc/notes/oscillator_charge_tolerance.rst).
