Records outside CI
==================

These runs are too long for CI. The Q=2.94 section is extracted from its
layout and every other block is simulated from its schematic.

Records with the oscillator's self-checks
-----------------------------------------

Each sample is one ngspice run at iref 1 nA. It measures the model's blocks
and runs the model's search, reads the transistor filter at that code, runs
the search on the transistor oscillator of the same draw and reads the filter
at that code too. It then runs the transistor search's second trial again in
a simulator that has run nothing before it. Every oscillator transient checks
itself (benches/lib/oscillator_check.py) and a failed check fails the sample.

The circuit is that of the two-ramp release with estimated wire loads on the
oscillator's logic, the level shifters' stack nodes and the comparators'
unloaded nodes. The oscillator transients run at trtol 1, chgtol 1e-16 and a
1 us step cap, and the search holds the filter's copies at the typical code.

Commands, run on 2026-12-25 at commit 12c2ba4 of this tree (no later commit
changes what they run)::

    signoff sim benches/records.toml calibrated_both -j 2 --samples 30 --corner ff --at fsel=150 --out build/records_ff
    signoff sim benches/records.toml calibrated_both -j 4 --samples 30 --corner ss --at fsel=50 --out build/records_50
    python3 tools/records_table.py build/records_ff build/records_50

These are the corners where the search on the transistor oscillator had
failed: ff samples 22 and 29 at 150 Hz, and ss sample 29 at 50 Hz, where the
oscillator had stopped. tt, ss and fs at 150 Hz were not run again.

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
     - +0.65%
     - 0.84%
     - -1.51%
     - +2.66%
     - -1.86 to +3.16%
   * - ff, 150 Hz
     - flip's distance from the threshold, transistor search
     - 30
     - +5.18 mV
     - 1.19 mV
     - +3.30 mV
     - +7.63 mV
     - +1.61 to +8.74 mV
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
   * - ff, 150 Hz
     - second trial, fresh simulator against after the model's runs
     - 30
     - +0.00%
     - 0.00%
     - +0.00%
     - +0.00%
     - +0.00 to +0.00%
   * - ff, 150 Hz
     - transistor search's code from the model's
     - 30
     - +0.07 codes
     - 0.25 codes
     - +0.00 codes
     - +1.00 codes
     - -0.69 to +0.83 codes
   * - ss, 50 Hz
     - cutoff, model's search
     - 30
     - -1.33%
     - 1.16%
     - -3.47%
     - +1.20%
     - -4.82 to +2.16%
   * - ss, 50 Hz
     - cutoff, transistor search
     - 30
     - -1.36%
     - 1.14%
     - -3.47%
     - +1.20%
     - -4.79 to +2.06%
   * - ss, 50 Hz
     - flip's distance from the threshold, transistor search
     - 30
     - +1.79 mV
     - 0.96 mV
     - +0.33 mV
     - +4.22 mV
     - -1.10 to +4.69 mV
   * - ss, 50 Hz
     - model's cutoff against the filter's
     - 30
     - +0.07%
     - 0.09%
     - -0.05%
     - +0.22%
     - -0.19 to +0.33%
   * - ss, 50 Hz
     - ripple
     - 30
     - +0.65 dB
     - 0.06 dB
     - +0.54 dB
     - +0.78 dB
     - +0.46 to +0.84 dB
   * - ss, 50 Hz
     - second trial, fresh simulator against after the model's runs
     - 30
     - +0.00%
     - 0.00%
     - +0.00%
     - +0.00%
     - +0.00 to +0.00%
   * - ss, 50 Hz
     - transistor search's code from the model's
     - 30
     - +0.03 codes
     - 0.18 codes
     - +0.00 codes
     - +1.00 codes
     - -0.51 to +0.58 codes

What the records show:

* No sample failed a check, and no run was voided.
* The transistor search ends on the model's code, or one code from it, in
  every sample (0 to 1 codes). ff samples 22 and 29 end on 96 and 100, the
  model's codes, with trial 64 at 934.89 and 975.31 us (it was 498.47 and
  543.09 us). ss sample 29 at 50 Hz ends on 116, the model's code.
* The second trial in a fresh simulator gives the same periods to the
  printed digits (0.0000%) in all 60 samples, against a limit of 0.05%.
* The largest distance of a flip from the threshold in the transistor
  search's trials is 7.63 mV (ff) and 4.22 mV (ss, 50 Hz), within 10 mV.
* The cutoff after the model's search is unchanged from the earlier records
  at ff (+0.73% mean, 0.92% sigma) and close at ss, 50 Hz (-1.33% mean,
  1.16% sigma, against -1.38% and 1.15%). It reaches -4.82% at 3 sigma there,
  so the +-4% target at 3 sigma is still missed at ss (on the open list).
* A sample took 272 processor seconds on average at ff, 150 Hz and 395 to
  454 s at ss, 50 Hz.

Records of the two-ramp release
-------------------------------

These came before the wire loads and the self-checks, on the circuit of
the two-ramp release (two ramps in alternation, 13.4 um2 DAC units with the
driven gate line, section mirrors at 3 x 3 units, gmin 1e-15).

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

The search on the transistor oscillator failed in these records. In five
samples bank B's ramp ended early in some trials and the search ended 3 to
37 codes low, and in ss sample 29 at 50 Hz the oscillator stopped. That was
the simulator's wrong solution of the latch
(doc/notes/oscillator_short_second_ramp.rst), and the records above show it
gone at ff, 150 Hz and ss, 50 Hz.
