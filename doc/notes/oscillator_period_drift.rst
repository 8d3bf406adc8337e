Oscillator periods that lengthen after release
==============================================

With the DAC's units enlarged to 13.4 um2, the oscillator's periods at the
300 Hz setting and tt grew by 1 to 2.5% over the first eleven periods after
osc_run released the ramp, and how much they grew depended on the time step.
With maximum steps of 0.4, 0.2 and 0.05 us the eleventh period read 339.3,
337.5 and 335.5 us against a first of about 334.7 us (one-off command benches
on the search's simulator, trial 101, gear, not kept in the tree). The
period_step bench then gave 0.91% (150 Hz) and 0.76% (300 Hz) between 400
and 1,600 steps a period.

Cause
-----

The DAC's gate line ibdac. It carries only the 0.5 nA of the DAC's diode and
holds the gates of every copy, so it is a slow, high-impedance node, and the
larger units made it four times slower. The four oscillator copies have
their drains on the ramp through the series enable switches, which are fully
on, so each reset kicks the line through the copies' gate-drain capacitance.
Over the first 4 ms after release ibdac rose by 0.85 mV (0.3717 to 0.3725
V), which takes about 2.5% off the copies' current, as the periods showed.
The kick is a fast charge exchange on a high-impedance node, and its size
depends on how finely the reset is resolved, hence the dependence on the
step. The same slow line kept the DAC from settling after power-up
(doc/cutoff_budget.rst).

A second, smaller effect was the comparator's kickback on vth, which is a
nanoamp node too. It dipped vth by about 30 mV at each decision. A 1.8 pF
MIM unit from vth to bot (CV in ligaf_osc) now holds it.

Fix
---

The line is now driven while osc_en is high (dac_line_handover.rst): a line
diode MGB holds it at a conductance of 0.25 to 2.5 uS, and MG1 keeps ibdac
at its level, so a kick decays in well under a millisecond instead of staying
on the line. With 13.4 um2 units, period_step at tt (``signoff sim
benches/records.toml period_step --corner tt``, schematic) gives 0.0014%
(50 Hz), 0.0028% (150 Hz) and 0.0595% (300 Hz) between the search's 400 steps
a period and 1,600, within 0.2%. At ss and ff (``--corner ss,ff``) the
largest change is 0.099% and 0.109%, both at 300 Hz.
