Latch flips before its decision
===============================

With the estimated wire loads on the oscillator's logic in place, the new
self-checks still failed whole_step at tt (``signoff sim signoff/ligaf.toml
whole_step --corner tt``, 2026-12-25): at 20862.95 us, in trial 64, one step
of 77 ns held the flip of osc_out, the whole delay line and both switch
drivers, deca was low before and after it, and the stack node sbs of the
steerb NAND read -0.323 V. Setting trtol to 1 for that transient changed
nothing, to the last digit.

The osc bench at tt (``signoff sim signoff/ligaf.toml osc --corner tt``,
2026-12-25), whose steps are 0.2 us or finer, showed the same thing in every
flip: the latch flipped inside one step of about 12 ns, 111 to
148 ns before deca or decb rose. Nothing in the circuit can flip the latch
without a decision.

Cause
-----

ngspice's truncation error control compares each charge's error with
max(reltol |q|, chgtol), and chgtol defaults to 10 fC. The latch and
sequencer nodes carry 1 to 4 fF, so a full swing is 1 to 7 fC and never
limits the step, whatever trtol is. Within one step a CMOS latch has two
solutions, and when the level shifter's regenerative nodes start to move,
the solver can land on the flipped one a little early and keep it. In
whole_step the same blind spot let a 77 ns step take the flip and the
sequencer's next three edges at once, so a NAND's stack node took the
coupling of both of its gates' edges and went below the rails.

Fix
---

Every oscillator transient runs at chgtol 1e-16 (CHARGE_TOLERANCE in
benches/lib/calibrate.py, and in benches/osc.sp, benches/whole_step.sp and
whole_cal's deck). Trial 104 at tt and 150 Hz, run in one pipe simulator
with three settings (2026-12-25):

.. list-table::
   :header-rows: 1

   * - chgtol
     - Decision minus flip
     - Steady periods
     - Time points
     - Wall time of the run
   * - default (10 fC)
     - +111 to +148 ns
     - 682.672, 677.091 us
     - 2359
     - 16.6 s
   * - 1e-16
     - -1.9 to -3.5 ns
     - 682.759, 677.299 us
     - 3786
     - 23.4 s
   * - 1e-17
     - -1.8 to -3.4 ns
     - 682.744, 677.221 us
     - 4424
     - 25.7 s

At 1e-16 each decision leads its flip by a few nanoseconds and the periods
stand within 0.012% of the run at 1e-17. The early flips had moved the
periods by up to 0.03%. The checks now also fail a flip with no decision
from the ramping bank's comparator.

whole_step at ff still failed at chgtol 1e-16 (``signoff sim
signoff/ligaf.toml whole_step --corner ff``, 2026-12-25): at 15704.74 us a
3.3 ns step that followed one of 1.67 us flipped the latch with decb low and
bank B at 77.7 mV, 157 mV short of the threshold. The same run with itl4 at
100 failed identically. With the transient's largest step at 2 us, the cap
that the search's and the model's transients already use, it passed with ten
flips judged, the largest 4.7 mV from the threshold.

The first samples of the ff records (``signoff sim benches/records.toml
calibrated_both --samples 30 --corner ff --at fsel=150``) then failed the same
way in the search's own transient, whose cap was 2 us: in sample 2, trial 64, a 4.1 ns step after
a 2 us one flipped the latch with decb low and bank B 21.2 mV below the
threshold. That trial, run alone in a pipe simulator (2026-12-25), failed at
2 us and passed at a 1 us cap (37.5 and 47.2 s of wall time with the machine
shared) and at reltol 1e-4 with the 2 us cap (70.1 s). The 1 us and reltol
runs put the flips within 0.05 us of each other in a 930 us period. Every
oscillator transient now has its step capped at 1 us (LONGEST_STEP_S in
benches/lib/calibrate.py, the model's block run, whole_step and whole_cal);
osc keeps its 0.2 us.

period_step at tt with these settings (``signoff sim benches/records.toml
period_step --corner tt``, 2026-12-25) puts the steady period at the search's
step within 0.0015% (50 Hz), 0.0106% (150 Hz) and 0.0192% (300 Hz) of a
step four times finer, against its 0.2% limit.
