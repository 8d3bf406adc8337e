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
   * - tt
     - -0.61%
     - 0.99%
     - -2.48%
     - +2.23%
     - -3.59 to +2.37%
     - 0.89 dB
     - 0.23 dB
     - 0.58 to 1.58 dB
   * - ss
     - -2.25%
     - 1.15%
     - -4.76%
     - +1.27%
     - -5.69 to +1.20%
     - 0.85 dB
     - 0.21 dB
     - 0.61 to 1.51 dB
   * - ff
     - +1.36%
     - 0.99%
     - -0.38%
     - +3.50%
     - -1.60 to +4.32%
     - 0.88 dB
     - 0.21 dB
     - 0.62 to 1.50 dB

All 90 samples meet the specification's +-8% cutoff limit. Two of them (ss
samples 2 and 5, -4.76% and -4.26%) miss the +-4% stretch limit, and at 3
sigma the ss and ff tails reach -5.7% and +4.3%, so the stretch row does not
hold at 3 sigma. The spread fell from about 1.8% sigma at tt in the first
circuit to 1.0%. What is left is the corner offset of the replica against
the filter (mean -2.3% at ss, +1.4% at ff) and the mismatch shares listed in
doc/cutoff_budget.rst.

Ripple is judged by the specification on nominal runs only, where it lies
between 0.62 and 0.92 dB. With mismatch it spreads by 0.21 to 0.23 dB sigma,
and six of the 90 samples exceed 1.2 dB (the highest 1.58 dB, tt sample 6),
so ripple does not yet stay within 0.2 to 1.2 dB at 3 sigma. That item is on
the open list.
