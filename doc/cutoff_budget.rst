Cutoff budget after calibration
===============================

The calibration forces the replica oscillator's period onto the race target,
so the cutoff error after calibration is the error in the product of the
filter's cutoff and the oscillator's period (fc T) against its value at tt,
plus the search's own quantisation. We measured each term on the transistors
rather than from the plan's hand figures.

Terms
-----

.. list-table::
   :header-rows: 1

   * - Term
     - Plan
     - Measured
     - Run
   * - code quantisation, one LSB at the typical code (about 100)
     - +-0.8%
     - +-0.5%
     - search logic, 1 in 100
   * - clock count, one cycle in 188
     - +-0.6%
     - +-0.5%
     - RTL constants
   * - replica against filter over corners (n, UT, comparator delay, reset,
       parasitic capacitance)
     - +-2.0%
     - -2.6 to +1.7% (tt -0.9 to +0.1, ss -2.6 to -1.1, ff -0.6 to +1.7,
       crossings with sf and fs -2.0 to +1.6); the first release read -2.8
       to +3.0%, and fs at 50 Hz and 0.75 nA +6.2%
     - calibrated, nominal runs at 0.75, 1 and 1.25 nA, every setting, s1
       extracted (``signoff sim signoff/ligaf.toml calibrated --corner
       tt,ss,ff --samples 0 --at fsel=50,150,300``, run cal_final_nominal,
       2026-12-25, and doc/crossings.rst)
   * - mismatch, 3 sigma
     - +-2.5%
     - +-2.2 to +-3.5% (sigma 0.73 to 1.15%)
     - make records, 30 samples at tt, ss and ff and 17 at fs, 150 Hz, and
       ss at 50 Hz (doc/records.rst)
   * - DAC step at the MSB
     - +-1.6%
     - not measured apart; inside the records
     -
   * - DNL and the settling of the bias lines
     - 10 ms wait
     - met with 13.4 um2 DAC units and the driven gate line: the copy current
       over the first race is within 0.001% of its settled value at ss, 0.9 V,
       0 C, 0.75 nA
     - dac_line, whole_step (whole_cal not run again)

With 3 sigma of mismatch about each corner's mean in the records, the worst
cases are -5.2% (ss) and +3.5% (ff), inside the specification's +-8%. The
+-4% stretch is met at tt, ff and fs and missed at ss, whose mean sits at
-1.9%. The largest remaining corner term is the oscillator's time outside the
ramp (the model's term reset, 1.8 to 5.3% of the period at 0.75 nA over the
crossings), which the filter does not share.

Mismatch by block
-----------------

Each block's share of the fc T spread comes from the mismatch_groups bench
(``make mismatch-groups``: tt, 150 Hz, code 100, schematic, 30 samples a
group, 2026-12-25), which keeps the threshold draw of one block at a time.
The ligaf_dac row comes from a later run of the same bench with 13.4 um2
units and the driven gate line (``signoff sim benches/records.toml
mismatch_groups --corner tt --schematic --samples 30 --at fsel=150 --at
group=6,15``). With 3.4 um2 units it read 0.64% (0.47%). The ligaf_s1 and
ligaf_s2 rows come from the same bench with the sections' mirrors at 3 x 3
units and gmin 1e-15, before the DAC's change (``--at group=0,3,4``, run
``mg_sections``, 2026-12-25), which also read every device together at
1.22% of fc T and 0.084 dB of ripple. With the first mirrors the sections
read 0.63% and 0.57%. The other rows were not run again.

.. list-table::
   :header-rows: 1

   * - Block
     - Sigma of fc T
     - Sigma of ripple
   * - every device (first cut: 1.07%, 0.07 dB)
     - 1.22%
     - 0.084 dB
   * - ligaf_dac (of which the two filter copies)
     - 0.36% (0.27%)
     - under 0.01 dB
   * - ligaf_s1
     - 0.31%
     - 0.03 dB
   * - ligaf_s2
     - 0.34%
     - 0.03 dB
   * - ligaf_comp
     - 0.48%
     - under 0.01 dB
   * - ligaf_cmfb (both)
     - 0.44%
     - 0.04 dB
   * - ligaf_osc (threshold cells)
     - 0.41%
     - under 0.01 dB

The bias block moves the cutoff by 6% sigma at a fixed code but leaves fc T
within 0.1%, so calibration removes it, as it should.

- The sections: both hang on one bias line with their two reference diodes
  in parallel, so each diode's draw moves both sections. The diodes and tails
  are now 3 x 3 units of W/L = 4/16 a branch (576 um2, 2.25 times the first
  cut), which roughly halved both shares (doc/notes/section_mirror_units.rst).
- ligaf_dac: its units are 13.4 um2 (W = 0.84 um, L = 16 um), four times the
  first cut, which halves the sigma of a copy. The gate line then carries
  about 50 pF, which the reference's 0.5 nA cannot move in the 10 ms wait, so
  a driver holds it while osc_en is high and hands it back to the diode while
  filtering (doc/notes/dac_line_handover.rst). The group includes the
  driver, whose offset moves the oscillator's copies against the filter's by
  0.06 to 0.12% sigma at the handover.
- ligaf_comp: the input pair is now 200 um2 a device (it was 100 um2). Its
  offset acts on the 0.2 V threshold directly, so its share equals the
  comparator's offset over the threshold, 1.4% at 3 sigma. This replaces the
  plan's 1% budget for the comparator offset.
- ligaf_osc: the threshold cells (320 and 400 um2 a device).

Comparator delay and off current
--------------------------------

The comparator's delay is 3.9 to 4.0 us at the 300 Hz setting and tt (a probe
of the search's trial, gear) and moved by 0.6 us between corners in the first
circuit (doc/notes/comparator_delay.rst), 1.2% of the 300 Hz period. The part
that is common to every corner is in the race targets, which come from tt,
and the spread of 0.2% of the period is inside the corner term above. This
replaces the plan's 2 us budget.

The oscillator, comparator and level shifter draw 125 pA from avdd when off
at ff, 70 C (first circuit), against a plan of 0.1 nA. The power row is
judged at 1.0 V and 27 C with the oscillator off, where the power bench
includes this current and reads 10.6 to 12.6 nW against 25 nW. The figure
replaces the budget.
