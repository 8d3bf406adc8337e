Model: distortion of the followers
==================================

The distortion model first gave 2.9% THD at 15 mV peak and 50 Hz (tt, 150 Hz
setting), ten times the transistors' 0.30%, and its THD grew linearly with the
input.

Cause: the model keeps one side of the differential circuit and mirrors the
other. With each follower's exponential law on that side, the even harmonics,
which cancel between the two sides, were counted as differential.

Fix: the two followers' currents differ by sinh of the gate-source voltage
over n UT, and the even part goes to the common mode that the CMFB holds.
The model then gives 0.13% at 15 mV and 1% at 51 mV peak. It stays below the
transistors' 0.30%, because it leaves out the tail nodes, which move with the
input's common mode in this pair wiring, and the loads' nonlinearity, so its
dynamic range is optimistic by about 8 dB (58 dB against about 50 dB from the
transistor THD and noise).

Reproduced with ``signoff sim signoff/ligaf.toml model --corner tt --at
fsel=150`` on a copy of the project with the exponential back in place of
sinh: thd_15mv_model_pct 2.80% and dr_db 39.1 dB, against 0.13% and 58.3 dB.
