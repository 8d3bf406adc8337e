s1 layout: gm1 halves simulate as other devices
===============================================

With each gm1 device drawn as two W=4 halves (a cross-coupled quad), LVS
matched, but the extracted section's Q was 4.5% under the schematic's even
without wire capacitance, and tailp sat 5 mV lower.

Cause
-----

The kit's nfet_01v8_lvt models are binned by width and carry width terms in
their threshold, so two W=4 devices are not one W=8 device in simulation,
although signoff's LVS merges them.

Fix
---

Each gm1 device is one W=8 L=16 unit. The four sit in a 2 x 2 array
(M4 M7 over M6 M5) with each pair on a diagonal, so that both pairs share the
array's centre, with dummy poly at both ends of both rows.
