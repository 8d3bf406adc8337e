Threshold start-up at the 50 Hz setting
=======================================

At 50 Hz and tt, vth was still 80 mV over its final value 2 ms after osc_en,
when osc_run releases the ramp.

Cause
-----

The cells take their current from a pfet mirror whose gate (pg) is parked at
avdd while the oscillator is off. At enable, pg has to fall about 0.65 V, and
the only current that pulls it is the mirror's nfet copy of the bot current,
0.28 nA at 50 Hz, against about 1 pF of pfet gate.

Fix
---

We raised the nfet copy to 4/3 of the bot current and made the pfet diode four
times the size of each cell source, which keeps the loop gain at 2/3 and gives
each cell I_osc. The cells now settle within 1.3 ms at 50 Hz and tt.

While the cells come up, vth can sit under bot, so osc_out may pulse once or
twice before osc_run rises. The logic clears its divider while osc_run is low,
so these pulses are not counted.
