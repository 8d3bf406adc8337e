Cascode on the DAC's reference diode
====================================

The first cut of the driven gate line put a pfet cascode MC (W = 10 um,
L = 1 um, ten in parallel) between the reference diode's drain and ibdac, with
its gate on the line, so that the diode's drain would sit one MC Vsg above the
line with the driver on or off. It had not been simulated.

In dac_line at ss_cold (ss, 0.9 V, 0 C, iref 0.75 nA, 150 Hz, schematic) the
diode's drain rdrain read 0.866 V against 0.900 V of avdd, so the diode MD1
had 34 mV across it and ran in triode. The oscillator's copies then carried
far more than their ratio: period_step at tt gave steady periods of 1028, 522
and 297 us at the typical codes of 50, 150 and 300 Hz, against the race
targets of 1912, 637 and 320 us.

Cause
-----

The cascode was sized as 100 squares on the assumption that a wide device
carries current in proportion to W/L. pfet_01v8 carries a strong narrow-width
effect (see dac_unit_devices.rst), so a 10 um wide device needs nearly the
Vsg of the diode itself, and MC took almost all of the diode's headroom.

Fix
---

MC is gone. The new driver holds ibdac at the line's level while osc_en is
high (dac_line_handover.rst), so the diode sees the same drain voltage in both
states without a cascode. With the diode in saturation, period_step at tt gives
1967.9, 646.0 and 324.3 us, within 3% of the targets at the typical codes.
