Short second ramp in a few mismatch samples
===========================================

In the 30-sample records (``make records``, 2026-12-25, two ramps in
alternation, driven DAC line) the search on the transistor oscillator ended
far from the model's search in six samples: tt sample 21 (-11.8%, code 95
against 107), ff samples 29 and 22 (-35.6% and -33.2%, code 63 against
100 and 96), fs samples 8 and 5 (code 95 against 103, 91 against 94) and
ss sample 29 at 50 Hz (below). Every other sample of the 137 ended within about two codes of the model's
search.

What the runs show
------------------

The search's block runs print each trial's first and steady periods. In the
failing trials the first period, which is bank A's ramp, is normal, and the
steady period, the mean of one ramp on each bank, is far too short:

.. list-table::
   :header-rows: 1

   * - Sample, trial
     - First period
     - Steady period
     - Bank B's ramp, implied
   * - tt 21, trial 64
     - 1048 us
     - 916 us
     - about 780 us
   * - tt 21, trial 96
     - 708 us
     - 417 us
     - about 125 us
   * - ff 29, trial 64
     - 982 us
     - 543 us
     - about 100 us
   * - fs 8, trial 96
     - 686 us
     - 382 us
     - about 80 us
   * - fs 5, trial 92
     - 648 us
     - 346 us
     - about 45 us
   * - ff 22, trial 64
     - 936 us
     - 498 us
     - about 60 us

So bank B's ramp ends early, by a varying amount, in some trials of some
samples, and the race then counts extra edges and clears bits that it should
keep. At ss and 50 Hz, sample 29 went further: at trial 120 two flips of
osc_out came 0.03 us apart, and at trial 116 the oscillator gave no edge at
all, so the oscillator can also stop. On silicon that search would end with
cal_err or on a wrong code. The model's search measures its periods at the typical code alone and
does not see it, so the CI rows, which take the model's code, pass.

Cause
-----

Not found. Each trial is its own transient from an operating point, so the
failure belongs to the sample and the code, not to the search's history. The
candidates are a spurious decision of bank B's comparator or level shifter
(their mismatch and leakage at 70 C; ff is the worst) and the transient's
resolution of the regenerative level shifter at the search's step. The
samples can be rerun only as part of ``--samples 21`` or ``--samples 29``,
which did not fit in the time of this run.

Fix
---

None yet. The failure stays on the open list; it must be explained and fixed
before the two-ramp oscillator can stand, because the logic on silicon counts
every edge.
