Oscillator term outside the ramp with two banks
===============================================

The two banks in alternation were meant to take the reset and the recovery of
bot and vth out of the period. The new bank's hold after a flip is now the
only time outside the ramp, 0.3 to 0.9 us or about 0.1% of T at 150 Hz. The
model's reset term did not fall with it.

Measured
--------

Nominal calibrated runs with the two-bank oscillator (runs
calibrated_tt_150, calibrated_ssff_150 and calibrated_fs_50):

.. list-table::
   :header-rows: 1

   * - Corner, setting
     - iref
     - term_reset
     - fc_err_pct
   * - tt, 150 Hz
     - 0.75 / 1.0 / 1.25 nA
     - 4.36 / 3.24 / 2.59%
     - -1.15 to -0.04%
   * - ss, 150 Hz
     - 0.75 / 1.0 / 1.25 nA
     - 4.18 / 3.13 / 2.55%
     - -1.44 / -2.20 / -2.31%
   * - ff, 150 Hz
     - 0.75 / 1.0 / 1.25 nA
     - 6.31 / 4.88 / 4.13%
     - +2.47 / +1.64 / +1.38%
   * - fs, 50 Hz
     - 0.75 / 1.0 / 1.25 nA
     - 9.59 / 6.51 / 4.76%
     - +6.80 / +3.94 / +2.20%

With one bank the same term read 4.6% at tt and 9.1% at fs (50 Hz, 0.75 nA).

Cause
-----

Not found yet. The term is the period less the straight ramp C V / I and the
comparator delay, so it holds every error of the block runs' C_osc, threshold
and copy current as well as the time outside the ramp. At tt it scales as
1/I_osc (the term times iref is 3.27, 3.24 and 3.24, and at fs 7.2, 6.5 and
6.0), which a constant
current of about 0.1 nA lost from the ramp, or a copy current read that much
high in the operating point, would give. The first is a leak from the ramp or
feed node, and the second a bias difference between the held ramp of the
operating point and the moving ramp. A fixed time per period would instead
grow with iref.

The ramp is not straight. At ff, 150 Hz, code 100 (osc bench, run
osc_dbg_ff, first cut with the shorter hold) the slope across bank B after a
flip reads:

.. list-table::
   :header-rows: 1

   * - After the flip
     - Across
     - Slope
     - feed
   * - 5 us
     - 3.5 mV
     - 0.497 mV/us
     - 0.252 V
   * - 20 us
     - 10.5 mV
     - 0.442 mV/us
     - 0.248 V
   * - 100 us
     - 44.8 mV
     - 0.422 mV/us
     - 0.267 V
   * - 300 us
     - 127.8 mV
     - 0.410 mV/us
     - 0.347 V
   * - 560 us
     - 233.5 mV
     - 0.406 mV/us
     - 0.453 V

The fall in the first 100 us comes at an almost constant feed, so it is a
recovery after the flip (bot falls back by 15 mV in that time, which accounts
for about a third of it). The rest follows feed, which is the copies' drain,
and points at their drain conductance. The block runs read the copy current
with the ramp held at bot, so both parts land in the reset term.

Fix
---

Most of the term at fs and at the lowest current was ngspice's gmin. Every
junction takes 1 pS by default, and the feed and ramp nodes touch hundreds
of them (each DAC unit of the four copies and each switch), so a fixed
current of the order of 0.1 nA left the ramp. That is a constant current, so
it gives a term that scales as 1/I_osc, as measured. With gmin at 1e-15 (see
the note on the junctions' gmin), ``signoff sim benches/records.toml
calibrated --corner tt,fs --samples 0 --at fsel=50,150`` (run
``cal_osc_gmin``, 2026-12-25, two banks merged, DAC still at 3.4 um2 units)
gives:

.. list-table::
   :header-rows: 1

   * - Corner, setting
     - term_reset at 0.75 / 1.0 / 1.25 nA
     - fc_err_pct
   * - tt, 150 Hz
     - 3.49 / 2.75 / 2.30%
     - -1.44 to -0.67%
   * - fs, 50 Hz
     - 2.82 / 2.41 / 2.07%
     - -0.12 to +0.28%
   * - fs, 150 Hz
     - 4.93 / 3.76 / 3.09%
     - -0.59 to +1.00%

At fs, 50 Hz and 0.75 nA the calibrated cutoff moved from +6.8% to -0.1%.
What is left still scales roughly as 1/I_osc and its cause is not found; the
falling slope over the ramp (drain of the copies, recovery of bot) remains
a candidate. The corner crossings carry the figures with the final circuit.
