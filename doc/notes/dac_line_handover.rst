Filter current at the handover from the line driver
===================================================

The calibration measures the oscillator copies while the line driver is on,
and the filter runs on the same line after osc_en has handed it back to the
reference diode. Any change of the line at the handover is a calibration error.
The first cut of the driver sensed ibdac with a single pfet MG1 against its own
Vsg. dac_line (schematic, iref 0.75 nA, 150 Hz) gave a handover of +1.35%
(ss_cold), +1.43% (tt) and -0.79% (ff), and ibdac moved by 41, 64 and 104 mV
between the two states.

Cause
-----

With a single-ended sense stage, ibdac settles wherever MG1 carries its share
of the pull-up current, not at the line's level. The bias block's sink on ibdac
(MN5, MN6, L = 8 um) changes its current by about 34% per volt of drain
voltage at ss_cold, so the reference, and with it the line, moved by 1.4% when
ibdac jumped back to the line at the handover. At ff a leak into the line from
the driver's pull-up came on top. The range setting moves the diode's current
density by six, so no fixed size of MG1 can put ibdac at the line's level.

Fix
---

MG1 now compares ibdac with a line diode MGB of four times its units, whose
drain and gate are on the line through the switch MGS. The sink MG2 copies
four times MG1's current and MGB takes it, so the loop settles where MG1 and
MGB carry the same current density, that is with ibdac at the line's level.
The driver needs the diode's own Vsg and one lvt Vgs (MG3). Two further
failures came out on the way:

- Source switches on MG1 and MGB, pfets with their gate on dvdd, leaked about
  0.12 nA into the line through MGB while filtering (gate-induced drain
  leakage with 0.8 V across gate and drain), and the handover read -32%. The
  switches are now lvt nfets on the drain side (MSA, MGS), which see a negative
  Vgs when off.
- With a switch of eight units on the line, the handover still read 0.7 to
  1.8%. Every nfet junction on the line takes gmin (1 pS) times the line's
  voltage from the reference once the diode is back, 0.4 pA a junction at tt
  against 375 pA. MG2 and MGB now share the one switch MGS, which leaves two
  junctions on the line (MGS and MSW).

Results
-------

``signoff sim benches/records.toml dac_line`` (schematic, iref 0.75 nA):

.. list-table::
   :header-rows: 1

   * - Corner
     - Handover, 50 / 150 / 300 Hz
     - ibdac against the line, driver on
   * - tt
     - 0.07 / 0.16 / 0.18%
     - 0.4 to 2.1 mV
   * - ss and ss_cold
     - 0.19 / 0.22 / 0.22%
     - -2.3 to -0.4 mV
   * - ff
     - 0.00 / 0.17 / 0.21%
     - 3.0 to 5.1 mV

At the crossings (ff_hot_low, ss_rc_low, ff_rc_high, sf and fs in
benches/records.toml) it lies between 0.00 and 0.22%, the phase margin is at
least 58.7 deg (sf, 50 Hz) and the race current is within 0.001%.

About 0.1 to 0.2% of the handover is the gmin term above, and the rest the loop's offset
(MG1 and MGB at different drain voltages). With ten mismatch samples at tt and
ss_cold (``--samples 10``, row dac_line_handover_samples) the handover spreads
by 0.06 to 0.12% sigma and reaches 0.43% at ss_cold, 50 Hz, so 4 of the 40
samples miss the row's 0.3%. The spread comes from MG1 against MGB and from
the MG3 to MG2 mirror (about 1.4 mV sigma at ibdac). With eight times MG1's
units on the line and 16 um2 mirror devices it was 0.07 to 0.15% sigma and 7
samples missed. Halving it again needs four times the area of MG1, MG2 and
MG3 and twice MGB's current to keep the phase margin. The driver takes 10 to 90
nA from avdd while osc_en is high (MGB's current rises with the range) and
under 0.07 nW while filtering.

With gmin at 1e-15 in every run (see the note on the junctions' gmin) the
gmin term is gone. ``make dac-line`` (``signoff sim benches/records.toml
dac_line``, 2026-12-25, merged circuit, schematic) then gives a nominal
handover of 0.009 to 0.083% at tt, ss, ss_cold and ff, a phase margin of
59.1 deg or more (ff, 50 Hz) and the race current within 0.002% of its
settled value. The ten-sample row dac_line_handover_samples reads at most
0.151% (ss_cold, 150 Hz, sample 10), so all 40 samples meet its 0.3%.

