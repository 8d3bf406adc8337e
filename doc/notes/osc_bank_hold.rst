Hold of the new bank after a flip
=================================

At each flip the new bank's steering switch closes while its reset still holds
it, so for the overlap the old bank (at the threshold, about 0.2 V) drives
current through both steering switches into the new bank's reset. The reset
must then hold the new bank until that charge has drained.

Cause
-----

The first cut of the two-bank oscillator held the new bank for 0.13 us after
the old steering switch opened on the flip from bank A to bank B at ff
(0.23 us at ss), and for about 0.7 us on the flip back. The overlap lifts the
new bank to about 8 mV at ff and 4 mV at ss, and the reset drains it with a
time constant of 60 to 80 ns, so bank B was released with 0.5 mV still on it
at ff (osc bench, run osc_dbg_ff). The two directions differ because the
hold stage pulls down through an lvt nfet of L = 20 um and up through a pfet
of L = 10 um.

Fix
---

The hold stage has a pfet of L = 3.5 um, so that both directions take about
the same time, and CD3 grows from 15 x 15 to 30 x 30 um. The hold on the two
flips is now 0.48 and 0.28 us at ff, 0.60 and 0.41 us at tt, and 0.88 and
0.75 us at ss (runs osc_trtol_ff and osc_ttss), four to eleven time constants
of the reset, and every ramp starts within 0.09 mV of its bank's reset level. The time is outside the ramp and enters every period, about
0.1% of T at 150 Hz, and the model takes it with the rest of reset_s from the
transistor oscillator.
