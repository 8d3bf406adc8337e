Corner crossings
================

Before the corners count as closed, each block's shortest bench was run once
at the crossings that the specification's ranges allow. The corners are in
``benches/records.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 0.9 V
     - 0 C
     - typical
   * - ff_hot_low
     - ff
     - 0.9 V
     - 70 C
     - typical
   * - ss_rc_low
     - ss
     - 0.9 V
     - 0 C
     - low
   * - ff_rc_high
     - ff
     - 1.1 V
     - 70 C
     - high

Commands: ``make crossings``, that is ``signoff sim benches/records.toml osc
cmfb power --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high`` and the same
for calibrated at 150 Hz without samples, run on 2026-12-25 with ligaf_s1
extracted and the other blocks from their schematics. The power row holds its
own 1.0 V and 27 C at every corner, so there only the process and the
passives cross.

.. list-table::
   :header-rows: 1

   * - Bench (blocks)
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - osc (oscillator, comparator, level shifter): first period in steady
       periods
     - 0.993
     - 1.000
     - 0.994
     - 1.000
   * - osc: f_osc over fc at code 100
     - 10.30
     - 9.65
     - 11.55
     - 9.29
   * - cmfb (both CM loops): lowest phase margin
     - 60.7 deg
     - 58.8 deg
     - 57.9 deg
     - 61.0 deg
   * - power (bias, DAC, filter): power at 150 Hz
     - 11.4 nW
     - 11.6 nW
     - 10.4 nW
     - 12.7 nW
   * - calibrated (whole IP): cutoff error, iref 0.75 to 1.25 nA
     - -2.0 to -1.6%
     - +0.6 to +1.9%
     - -1.3 to -1.2%
     - +0.3 to +1.3%
   * - calibrated: ripple
     - 0.78 to 0.81 dB
     - 0.72 to 0.74 dB
     - 0.83 to 0.86 dB
     - 0.75 to 0.77 dB

Every block works at every crossing and every row is met, so no case was
added to the locked corners and none is on the open list.
