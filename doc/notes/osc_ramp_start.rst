Start of each ramp in the osc bench
===================================

The osc bench checks that every ramp of the two-bank oscillator starts from
its bank's reset level, which is what the switching order at each flip is
for. The first cut of the bench read 1.23 mV at ff and 0.60 mV at ss against
a limit of 0.2 mV.

Cause
-----

The bench took the start from a straight line through the voltage across the
bank 10 and 20 us after its reset opened. That voltage is not a straight line
there. When the old bank's reset closes, the charge on the old ramp node's
capacitance to ground (mostly the comparator's input) lands on bot, which
jumps by about 34 mV at ff and then recovers with a time constant of about
30 us through the bot diode and its mirror loop. The new bank's ramp node has
about 3% of its capacitance to ground, so it follows bot by that fraction,
and the line through 10 and 20 us picked up the recovery. The dip and the
recovery cancel by the end of the ramp, so the period does not see them.

The switching times could not be read either. With a maximum step of 0.2 us
and the default truncation tolerance, the solver stepped over the nanosecond
edges of the sequencer, and the two steering switches appeared to change in
the same step.

Fix
---

The bench reads the start as the voltage across the bank at the moment its
reset line falls through a tenth of dvdd, and the reset level 1 us before the
flip that hands the bank the ramp. It also measures, at both flips, the
overlap of the steering switches, the hold of the new bank in reset and the
skew between the two resets, and prints order_ok. The transient runs at
trtol = 1, which puts points on every edge of the sequencer. With both
changes the three starts lie within 0.09 mV at tt, ss and ff, and the order
holds at both flips (runs osc_trtol_ff and osc_ttss). At the crossings the
largest start is -0.156 mV (ff, 0.9 V, 70 C, dvdd 1.6 V), -0.111 mV at sf and
0.084 mV at fs (run osc_crossings). What remains is mostly the reset's
channel charge as it opens, about 0.1 mV on 10 pF as W L C_ox V_gs estimates it, which every ramp
gets alike, the first included.

The bench's period is converged at its step. At tt, 150 Hz the steady period
reads 635.19 us at a maximum step of 0.2 us and 635.27 us at 0.05 us
(``--at maxstep=0.05u``, runs osc_ttss and osc_tt_fine), 0.011% apart, and
the starts and the order hold at both steps.
