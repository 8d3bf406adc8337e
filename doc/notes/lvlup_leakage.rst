Level shifter leakage at ff
===========================

With the oscillator off, the level shifter drew 51 nA from dvdd at ff, 70 C.
The output driver's pfet (W=2, L=0.15) leaks that much with its gate at dvdd:
short pfet_01v8 devices lose most of their threshold at ff and 70 C.

We lengthened both output pfets to L=0.5. With the oscillator off, osc,
comparator and level shifter now draw 6 pA from dvdd at tt and 95 pA at ff,
70 C (gmin at 1e-15).
