Records outside CI
==================

These runs are too long for CI. Each was made on the circuit of this tree
with the Q=2.94 section extracted from its layout and every other block from
its schematic.

Calibrated cutoff, 30 mismatch samples
--------------------------------------

Command: ``make records`` (``signoff sim benches/records.toml
calibrated_both --samples 30 --at fsel=150``), run on 2026-12-25 at tt (into
build/records) and at ss and ff (the same command with ``--corner ss,ff``).
Each sample is one ngspice run at iref 1 nA. It measures the model's blocks
and runs the model's search, reads the transistor filter at that code, then
runs the search on the transistor oscillator of the same draw and reads the
filter at that code too. Samples 1 to 6 are the draws that CI's fc_cal row
uses at this setting, where the model's search alone runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Search
     - Cutoff error mean
     - Sigma
     - Lowest
     - Highest
     - Mean +- 3 sigma
   * - tt
     - model
     - -0.39%
     - 1.08%
     - -2.20%
     - +2.56%
     - -3.63 to +2.85%
   * - tt
     - transistors
     - -0.50%
     - 1.12%
     - -2.47%
     - +2.56%
     - -3.86 to +2.86%
   * - ss
     - model
     - -2.18%
     - 1.30%
     - -4.48%
     - +1.95%
     - -6.08 to +1.72%
   * - ss
     - transistors
     - -2.04%
     - 1.21%
     - -3.63%
     - +1.95%
     - -5.67 to +1.59%
   * - ff
     - model
     - +2.21%
     - 1.06%
     - +0.63%
     - +4.98%
     - -0.97 to +5.39%
   * - ff
     - transistors
     - +1.73%
     - 1.02%
     - +0.09%
     - +3.81%
     - -1.33 to +4.79%

All 180 cutoffs meet the specification's +-8% limit. The two searches end on
the same code in 27 (tt), 24 (ss) and 17 (ff) of the 30 samples, and never
more than one code apart. The model's search then sits at most one LSB
(about 1.2% at these codes) from the transistor search, and it is this that
takes its highest cutoff to +4.98% (ff sample 17, transistor search +3.81%),
beyond the +-4% stretch limit. At 3 sigma about the mean the ss and ff tails
reach -6.1% and +5.4% with the model's search, so the stretch row is not
shown to hold at 3 sigma.

The model against the transistors
---------------------------------

The same runs print model_err_pct, the model's cutoff at the model's code
against the transistor filter's:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - Lowest
     - Highest
   * - tt
     - +0.50%
     - 0.39%
     - -0.17%
     - +1.68%
   * - ss
     - +1.45%
     - 0.70%
     - +0.39%
     - +3.28%
   * - ff
     - +0.04%
     - 0.18%
     - -0.21%
     - +0.62%

One of the 90 samples (ss sample 26, +3.28%) lies outside the +-3% of the
model_fc row, which the specification judges on the nominal runs, where it
is met. At ss the model reads about 1.3% high even without mismatch, and
mismatch adds 0.7% sigma there, since the model takes each section as two
equal halves. This is on the open list.

Ripple
------

Ripple is judged by the specification on nominal runs only. With mismatch it
spreads by 0.10 to 0.12 dB sigma (mean 0.84 dB at tt, 0.73 dB at ss, 0.79 dB
at ff) and its samples lie between 0.58 and 1.05 dB. Before both sections
shared one bias line (first records of the same day) the ripple sigma was
0.21 to 0.23 dB, and six of 90 samples exceeded 1.2 dB
(doc/notes/ripple_mismatch.rst).
