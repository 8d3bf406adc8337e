Corner crossings
================

Each block's shortest bench and the calibrated cutoff were run at the
crossings that the specification's ranges allow, and at the kit's skewed
corners, where a term that rests on the balance of n and p devices shows. The
corners are in ``benches/records.toml``.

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
   * - sf
     - sf
     - 1.0 V
     - 27 C
     - typical
   * - fs
     - fs
     - 1.0 V
     - 27 C
     - typical

Commands: ``make crossings``, that is ``signoff sim benches/records.toml osc
cmfb power --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high,sf,fs`` and
``signoff sim benches/records.toml calibrated --corner ... --samples 0 --at
fsel=50,150``, run on 2026-12-25 with the circuit of this tree (two ramps in
alternation, 13.4 um2 DAC units with the driven gate line, section mirrors at
3 x 3 units, gmin 1e-15), ligaf_s1 extracted and the other blocks from their
schematics. The two commands ran with ``-j 1`` and ``-j 3`` into
build/crossings. The power row holds its own 1.0 V and 27 C at every corner,
so there only the process and the passives cross.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
     - sf
     - fs
   * - osc: first period in steady periods
     - 1.001
     - 1.008
     - 1.001
     - 1.008
     - 1.001
     - 1.008
   * - osc: ramp start against the bank's reset level
     - 0.049 mV
     - 0.088 mV
     - 0.054 mV
     - 0.100 mV
     - 0.072 mV
     - 0.140 mV
   * - osc: f_osc over fc at code 100
     - 10.27
     - 9.26
     - 11.51
     - 8.74
     - 10.19
     - 10.13
   * - cmfb (both CM loops, every setting): lowest phase margin
     - 60.7 deg
     - 58.9 deg
     - 57.8 deg
     - 61.1 deg
     - 60.0 deg
     - 58.8 deg
   * - power (bias, DAC, filter) at 150 Hz
     - 11.4 nW
     - 11.5 nW
     - 10.4 nW
     - 12.6 nW
     - 11.4 nW
     - 11.5 nW

The switching order of the two banks (row osc_order) holds at every crossing.

Calibrated cutoff
-----------------

The cutoff error after the model's search, with the transistor filter at that
code, at iref 0.75, 1 and 1.25 nA. The 0.75 nA column is the lowest current,
where the oscillator's time outside the ramp (the model's term reset) is
largest.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setting
     - Cutoff at 0.75 / 1 / 1.25 nA
     - Ripple
     - Model against transistors
     - term_reset at 0.75 nA
   * - ss_cold
     - 50 Hz
     - -1.18 / -0.95 / -1.57%
     - 0.65 to 0.66 dB
     - -0.03 to +0.02%
     - 2.29%
   * - ss_cold
     - 150 Hz
     - -1.44 / -1.12 / -2.04%
     - 0.63 to 0.66 dB
     - -0.03 to +0.05%
     - 3.54%
   * - ff_hot_low
     - 50 Hz
     - -1.99 / -1.02 / -0.59%
     - 0.74 dB
     - +0.03 to +0.15%
     - 3.23%
   * - ff_hot_low
     - 150 Hz
     - +0.11 / -0.38 / +0.06%
     - 0.67 to 0.68 dB
     - +0.10 to +0.11%
     - 5.29%
   * - ss_rc_low
     - 50 Hz
     - -0.36 / -0.61 / -0.23%
     - 0.70 to 0.72 dB
     - +0.06 to +0.08%
     - 2.30%
   * - ss_rc_low
     - 150 Hz
     - -0.81 / -1.16 / -1.42%
     - 0.61 to 0.64 dB
     - +0.03 to +0.07%
     - 3.50%
   * - ff_rc_high
     - 50 Hz
     - -1.66 / -1.14 / -0.33%
     - 0.69 to 0.70 dB
     - +0.07 to +0.15%
     - 2.25%
   * - ff_rc_high
     - 150 Hz
     - -0.44 / +0.06 / -0.91%
     - 0.63 to 0.64 dB
     - +0.08 to +0.11%
     - 4.25%
   * - sf
     - 50 Hz
     - -1.68 / -1.22 / -1.57%
     - 0.68 to 0.70 dB
     - -0.06 to 0.00%
     - 1.81%
   * - sf
     - 150 Hz
     - -1.46 / -1.66 / -1.37%
     - 0.59 dB
     - -0.10 to -0.07%
     - 3.09%
   * - fs
     - 50 Hz
     - +1.33 / +1.35 / +1.20%
     - 0.62 to 0.63 dB
     - +0.01 to +0.02%
     - 3.20%
   * - fs
     - 150 Hz
     - +1.55 / +0.78 / +0.13%
     - 0.56 to 0.58 dB
     - +0.06 to +0.12%
     - 4.93%

Every cutoff lies within -2.0 and +1.6% and every ripple within 0.56 and
0.74 dB. In the first release the same runs at fs, 50 Hz and 0.75 nA gave
+6.2%. Most of that was ngspice's default gmin across the junctions of the
oscillator's feed and ramp nodes, a fixed current that the filter does not
share (doc/notes/oscillator_term_outside_ramp.rst). The model follows the
transistors within 0.15% everywhere.

Every block works at every crossing and every row is met, so no case was
added to the locked corners and none is on the open list.
