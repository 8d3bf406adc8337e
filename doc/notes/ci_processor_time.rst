CI processor time
=================

CI on a clean clone with 8 cores took 45.0 minutes and 174 processor minutes
before this work. A later machine may have two cores, and CI has 120
minutes, so the aim is at most 120 processor minutes and 30 minutes on 8
cores.

Each run below is ``time bash .ci/run`` on a clean clone with an empty HOME
(2026-12-25 unless stated). The first is the tree before this work.

.. list-table::
   :header-rows: 1

   * - Change
     - Wall
     - Processor (user and system)
   * - before: C_osc fault on fc_cal's 54 runs, logic_tb on transistors
     - 45.0 min
     - 174 min
   * - C_osc fault on one row at tt, logic_tb on the model's equations;
       oscillator transients at chgtol 1e-16 and a 1 us cap (needed by the
       self-checks); logic_tb failed on a missing import in this run
     - 33.6 min
     - 139 min
   * - the model's oscillator block run at the search's 400 steps a period
       (it was 1,000), whole_step stopped at 19.5 ms (21 ms) and whole_cal
       after the longest search (80 ms)
     - 32.7 min
     - 133 min
   * - the same, with whole_cal listed first among the benches (commit
       2144b4c)
     - 31.8 min
     - 122 min
   * - the same circuit and benches, renames only (commit a7e73fd)
     - 29.3 min
     - 117 min
   * - the same circuit and benches, documents only (commit 7070997,
       2026-12-26)
     - 42.0 min
     - 163 min

In the third run the benches' own processor time (``tools/ci_time.py``) was
calibrated 64.8 minutes over 63 runs, whole_cal 20.5, whole_step 15.6 over
three runs, osc 12.6 over three, and every other bench 14.4 together.
Every run except whole_cal ended within 885 s of the first. whole_cal
started at 555 s, after the calibrated runs, and ran alone until 1796 s, so
it set the wall time. In the fourth run calibrated took 56.8 minutes and the
benches 118.5 in all (the README's table).

Cause
-----

The oscillator's transients are longer than before because the self-checks
showed that they must be: the charge tolerance makes the step control see
the latch, and the 1 us cap stops the latch flipping with no decision
(doc/notes/oscillator_charge_tolerance.rst). whole_cal is one 75 ms
transient of the whole circuit at that cap, and cannot be split.

Fix
---

Listing whole_cal first in the configuration did not move it: signoff still
started it at 480 s, after the calibrated runs, and it ran alone to the end
of the rows. The last two runs differ by 11 processor minutes with the same
benches, so the machine's own variation is of that size too. The run of
a7e73fd, with nothing changed that it simulates, came within both aims (29.3 and
117 minutes). The margin is small, and whole_cal's place in signoff's order
still sets the wall time.

The run of 7070997 simulates what a7e73fd's did, yet every bench took
about 1.4 times the processor time of the README's table (calibrated 77.7
against 56.5 minutes, whole_cal 26.8 against 18.3, whole_step 20.0 against
13.3, osc 15.3 against 11.0, by ``tools/ci_time.py``), with nothing else
loading the machine. The host's speed varies by more than the margin, so
CI misses both aims on a slow host. It stays open
as ci_time in the open list.
