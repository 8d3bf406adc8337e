Records outside CI
==================

These runs are too long for CI. Each was made on the circuit of this tree
with the Q=2.94 section extracted from its layout and every other block from
its schematic.

Calibrated cutoff, 30 mismatch samples
--------------------------------------

Command: ``make records`` (``signoff sim signoff/ligaf.toml calibrated
--samples 30 --at fsel=150``), run on 2026-12-25. Each sample is one ngspice
run that searches the code on the transistor oscillator at iref 1 nA and then
reads the filter's response at that code. Samples 1 to 6 are the draws that
CI's fc_cal row uses at this setting.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cutoff error mean
     - Sigma
     - Lowest
     - Highest
     - Mean +- 3 sigma
     - Ripple mean
     - Ripple sigma
     - Ripple range
     - Ripple mean +- 3 sigma
   * - tt
     - -0.47%
     - 1.12%
     - -2.47%
     - +2.56%
     - -3.84 to +2.89%
     - 0.84 dB
     - 0.12 dB
     - 0.62 to 1.05 dB
     - 0.49 to 1.19 dB
   * - ss
     - -2.04%
     - 1.21%
     - -3.63%
     - +1.95%
     - -5.67 to +1.60%
     - 0.73 dB
     - 0.11 dB
     - 0.58 to 0.98 dB
     - 0.41 to 1.05 dB
   * - ff
     - +1.71%
     - 1.04%
     - +0.09%
     - +3.81%
     - -1.39 to +4.82%
     - 0.79 dB
     - 0.10 dB
     - 0.64 to 0.97 dB
     - 0.50 to 1.08 dB

All 90 samples meet the specification's +-8% cutoff limit and the +-4%
stretch limit (lowest -3.63%, ss sample; highest +3.81%, ff sample 17). At 3
sigma about the mean, though, the ss and ff tails reach -5.7% and +4.8%, so
the stretch row is not shown to hold at 3 sigma. The spread is 1.0 to 1.2%
sigma, against about 1.8% at tt in the first circuit. What is left is the
corner offset of the replica against the filter (mean -2.0% at ss, +1.7% at
ff) and the mismatch shares listed in doc/cutoff_budget.rst.

Ripple is judged by the specification on nominal runs only, where it lies
between 0.62 and 0.92 dB. With mismatch it spreads by 0.10 to 0.12 dB sigma
and stays within 0.2 to 1.2 dB at 3 sigma at every corner, the tt tail
reaching 1.19 dB. Before both sections shared one bias line (first records of
the same day) the ripple sigma was 0.21 to 0.23 dB, and six of 90 samples
exceeded 1.2 dB (doc/notes/ripple_mismatch.rst).
