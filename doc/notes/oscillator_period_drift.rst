Oscillator periods that lengthen after release
==============================================

At the 300 Hz setting and tt the oscillator's periods grow by 1 to 2.5% over
the first eleven periods after osc_run releases the ramp, and how much they
grow depends on the time step. With maximum steps of 0.4, 0.2 and 0.05 us
the eleventh period read 339.3, 337.5 and 335.5 us against a first of about
334.7 us (one-off command benches on the search's simulator, trial 101, gear,
not kept in the tree). The period_step bench gives the consequence for the
search at its own step.

Cause
-----

The DAC's gate line ibdac. It carries only the 0.5 nA of the DAC's diode and
holds the gates of every copy, so it is a slow, high-impedance node. The four
oscillator copies have their drains on the ramp through the series enable
switches, which are fully on, so each reset kicks the line through the
copies' gate-drain capacitance. Over the first 4 ms after release ibdac rose
by 0.85 mV (0.3717 to 0.3725 V), which takes about 2.5% off the copies'
current, as the periods show. The kick is a fast charge exchange on a
high-impedance node, and its size depends on how finely the reset is
resolved, hence the dependence on the step.

A second, smaller effect was the comparator's kickback on vth, which is a
nanoamp node too. It dipped vth by about 30 mV at each decision. A 1.8 pF
MIM unit from vth to bot (CV in ligaf_osc) now holds it.

Fix
---

Not done. The search reads the first and two steady periods, and the race
targets of the RTL come from the same measurement at tt, so the drift that
is common to every corner cancels there. What stays is its spread over
corners and its dependence on the step, which period_step shows (open list,
oscillator_step). The fix is a cascode on the oscillator copies, so that
their drains no longer follow the ramp, or a separate gate line for them.
