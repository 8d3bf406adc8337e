Short second ramp in a few mismatch samples
===========================================

In the 30-sample records of the two-ramp release (``make records``,
2026-12-25) the search on the transistor oscillator ended far from the
model's search in six samples: tt sample 21 (code 95 against 107), ff
samples 22 and 29 (code 63 against 96 and 100), fs samples 5 and 8, and ss
sample 29 at 50 Hz, where one trial gave no flip at all. In each failing
trial the first period, bank A's ramp, was normal and the steady period was
far too short, so bank B's ramp ended early.

Cause
-----

The short ramp was the simulator's, not the circuit's. It is a wrong Newton
solution of the oscillator's latch that the step control accepted.

The records run ``signoff sim benches/records.toml calibrated_both --samples
30 --corner ff --at fsel=150`` gave these failures. To study one sample,
ff sample 22 was run alone with the run folder's header and netlist, seed 22
and signoff's start-up file (``SPICE_USERINIT_DIR`` set to the run's
``spice`` folder, 2026-12-25). It reproduced the records exactly: model's
code 96, transistor code 63, trial 64 with a steady period of 498.47 us
against a first period of 936.27 us. In that trial bank B's ramp ends about
55 us after the flip that starts it, with no decision from its comparator.

- The latch's and sequencer's internal nodes carried only their junctions
  (about 0.1 fF) and no wire load. Their swing is 1 to 4 fC of charge, below
  ngspice's default charge tolerance (chgtol) of 10 fC, so the truncation
  error control never saw them. A Newton solution with the latch flipped is
  as valid a solution of one step's equations as the held one, and nothing
  rejected it.
- It is not the simulator's history. The trial depends on the filter's code,
  which the search left at whatever an earlier run had set. In a fresh
  simulator (code 104, the typical code) trial 64 runs 934.87 us. After an
  operating point or an .ac with the filter at the model's code 96 it runs
  498.47 us. Setting the code back to 104 before the trial gives 934.87 us
  again, and a fresh simulator with only the code set to 96 gives 498.47 us.
  The filter copies' current on the shared bias line moves the oscillator by
  far less than a period's digits, yet it tips which solution the solver
  takes.
- The failure does not belong to the sample, and silicon would not fail. The
  earlier version of this note said the opposite on both points.

Fix
---

- Every internal node of the oscillator's logic carries an estimated wire
  load (2 fF on each gate net, 1 fF on each stack node, 5 fF on osc_out), as
  do the level shifter's stack nodes and the comparator's two unloaded nodes.
  With these on the oscillator alone (added to the run's netlist for the
  test), at the old tolerances, ff samples 22 and 29 calibrate to codes 96
  and 100, the model's codes (trial 64 steady 934.88 and 975.30 us).
- That was not enough. With the wire loads in, the osc bench at tt still
  showed every flip 111 to 148 ns before its comparator's decision, and
  whole_step at tt a flip with no decision and a NAND stack node at -0.32 V
  (doc/notes/oscillator_charge_tolerance.rst). Every oscillator transient now
  runs at chgtol 1e-16.
- The search holds the filter's copies at the typical code during its trials,
  as the logic does, so no earlier run changes the circuit that a trial sees.
- Every oscillator transient checks itself and fails the run, never giving a
  period or "never fires" (benches/lib/oscillator_check.py): a flip whose
  ramping bank is more than 10 mV from the threshold or has no decision, a
  ramp rising at less than half of I_osc / C_osc, or a node of ligaf_osc
  beyond 0.3 V outside the rails, each judged while osc_run is high. On the
  old netlist the check fails ff sample 22's trial 64 with the filter at code
  96 ("osc_out flips at 1943.22 us with bank A at 15.6 mV, 219.3 mV below the
  threshold of 234.9 mV").

The records with these fixes (doc/records.rst, 2026-12-25) ran 30 samples
at ff, 150 Hz and 30 at ss, 50 Hz with no check failed. The transistor search
ends on the model's code or one from it in every sample, ff samples 22 and
29 on 96 and 100, and ss sample 29 at 50 Hz on 116. The search's second
trial gives the same periods in a fresh simulator in all 60 samples.
