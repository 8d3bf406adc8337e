Records outside CI
==================

These runs are too long for CI. Each was made on the circuit of this tree
(two ramps in alternation, 13.4 um2 DAC units with the driven gate line,
section mirrors at 3 x 3 units, gmin 1e-15), with the Q=2.94 section
extracted from its layout and every other block from its schematic.

Calibrated cutoff, 30 mismatch samples
--------------------------------------

Command: ``make records``, that is ``signoff sim benches/records.toml
calibrated_both --samples 30 --at fsel=150`` at tt, ss, ff and fs and the same
at 50 Hz at ss, run on 2026-12-25. The runs were split by corner to share the
machine (``--corner tt,ss``, ``ff``, ``fs`` and ``--at fsel=50 --corner ss``,
``-j 2`` or ``-j 3``). ss is the corner whose calibrated cutoff at 50 Hz and
iref 1 nA lies furthest from the setting in the nominal runs (-1.80%; at
0.75 nA ff_hot_low reads -1.99%, doc/crossings.rst). Each sample is one
ngspice run at iref 1 nA. It measures the model's blocks and runs the
model's search, reads the transistor filter at that code, then runs the
search on the transistor oscillator of the same draw and reads the filter at
that code too.

The fs run was stopped after 17 samples, and ss sample 29 at 50 Hz was still
running when the table was made, so those rows hold 17 and 29 samples. The
table is written by ``tools/records_table.py`` from the run folders.

.. list-table::
   :header-rows: 1

   * - Corner, setting
     - Figure
     - Samples
     - Mean
     - Sigma
     - Lowest
     - Highest
     - Mean +- 3 sigma
   * - ff, 150 Hz
     - cutoff, model's search
     - 30
     - +0.73%
     - 0.92%
     - -1.51%
     - +2.79%
     - -2.03 to +3.49%
   * - ff, 150 Hz
     - cutoff, transistor search
     - 30
     - -1.76%
     - 8.93%
     - -35.57%
     - +2.66%
     - -28.54 to +25.02%
   * - ff, 150 Hz
     - model's cutoff against the filter's
     - 30
     - +0.09%
     - 0.04%
     - -0.02%
     - +0.19%
     - -0.04 to +0.22%
   * - ff, 150 Hz
     - ripple
     - 30
     - +0.65 dB
     - 0.03 dB
     - +0.60 dB
     - +0.77 dB
     - +0.54 to +0.75 dB
   * - fs, 150 Hz
     - cutoff, model's search
     - 17
     - +0.99%
     - 0.73%
     - -0.17%
     - +1.97%
     - -1.19 to +3.17%
   * - fs, 150 Hz
     - cutoff, transistor search
     - 17
     - +0.19%
     - 1.78%
     - -5.78%
     - +1.97%
     - -5.16 to +5.54%
   * - fs, 150 Hz
     - model's cutoff against the filter's
     - 17
     - +0.08%
     - 0.05%
     - -0.01%
     - +0.17%
     - -0.07 to +0.23%
   * - fs, 150 Hz
     - ripple
     - 17
     - +0.61 dB
     - 0.04 dB
     - +0.56 dB
     - +0.69 dB
     - +0.49 to +0.73 dB
   * - ss, 50 Hz
     - cutoff, model's search
     - 29
     - -1.38%
     - 1.15%
     - -3.47%
     - +1.20%
     - -4.84 to +2.08%
   * - ss, 50 Hz
     - cutoff, transistor search
     - 29
     - -1.44%
     - 1.19%
     - -3.97%
     - +1.20%
     - -5.01 to +2.13%
   * - ss, 50 Hz
     - model's cutoff against the filter's
     - 29
     - +0.07%
     - 0.09%
     - -0.05%
     - +0.22%
     - -0.20 to +0.33%
   * - ss, 50 Hz
     - ripple
     - 29
     - +0.65 dB
     - 0.06 dB
     - +0.54 dB
     - +0.78 dB
     - +0.46 to +0.84 dB
   * - ss, 150 Hz
     - cutoff, model's search
     - 30
     - -1.88%
     - 1.12%
     - -4.74%
     - +0.25%
     - -5.23 to +1.48%
   * - ss, 150 Hz
     - cutoff, transistor search
     - 30
     - -1.91%
     - 1.14%
     - -4.74%
     - +0.25%
     - -5.33 to +1.51%
   * - ss, 150 Hz
     - model's cutoff against the filter's
     - 30
     - +0.04%
     - 0.07%
     - -0.09%
     - +0.17%
     - -0.17 to +0.24%
   * - ss, 150 Hz
     - ripple
     - 30
     - +0.70 dB
     - 0.08 dB
     - +0.59 dB
     - +0.92 dB
     - +0.47 to +0.93 dB
   * - tt, 150 Hz
     - cutoff, model's search
     - 30
     - -0.37%
     - 0.92%
     - -2.12%
     - +1.93%
     - -3.13 to +2.39%
   * - tt, 150 Hz
     - cutoff, transistor search
     - 30
     - -0.93%
     - 2.31%
     - -11.78%
     - +1.93%
     - -7.85 to +5.99%
   * - tt, 150 Hz
     - model's cutoff against the filter's
     - 30
     - +0.06%
     - 0.08%
     - -0.10%
     - +0.20%
     - -0.18 to +0.30%
   * - tt, 150 Hz
     - ripple
     - 30
     - +0.61 dB
     - 0.05 dB
     - +0.55 dB
     - +0.78 dB
     - +0.47 to +0.75 dB

Against the targets of this release:

* Each corner's mean within +-1%: met at tt (-0.37%), ff (+0.73%) and fs
  (+0.99%), missed at ss (-1.88% at 150 Hz, -1.38% at 50 Hz). The ss mean is
  the replica's corner term (doc/crossings.rst, doc/cutoff_budget.rst).
* Sigma at most 0.9%: 0.73% at fs, 0.92% at tt and ff, 1.12 to 1.15% at ss,
  so missed by a little except at fs.
* Cutoff within +-4% at 3 sigma with the model's search: met at tt, ff and fs,
  missed at ss (-5.2% at 150 Hz, -4.8% at 50 Hz). The first release reached
  -6.1% (ss) and +5.4% (ff).
* Ripple within 0.2 to 1.2 dB at 3 sigma: met everywhere (0.46 to 0.93 dB);
  every sample lies between 0.54 and 0.92 dB.
* The model's cutoff against the transistor filter's stays within -0.10 and
  +0.22% in every sample (first release: up to +3.28%).

The search on the transistor oscillator is not met. In five samples bank B's
ramp ended early in some trials and the search ended 3 to 37 codes low, and
in ss sample 29 at 50 Hz the oscillator stopped
(doc/notes/oscillator_short_second_ramp.rst). The rows records_fc_transistor_search
and the open list carry it.
