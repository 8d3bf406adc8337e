Model: capacitances of reversed devices
=======================================

The model's first cut put the first section's peak 4.5% below the transistor
filter's (133.6 against 139.9 Hz at tt, code 100, lab run on the extracted
section) and its cutoff 1.5% low.

Cause: Magic names drain and source by position, so several extracted pair
devices have their drain on the tail and their source on X. BSIM4 reports its
sixteen intrinsic capacitances in the frame of the terminal that acts as the
source, so those devices put their channel's source-side charge (165 fF each)
on X, where the correctly named ones put 4 fF.

Fix: the model reads each transistor's vds and swaps the drain and source
rows and columns of a device in reverse mode. The peak then falls on the
transistors' (139.9 Hz) and model_err_pct is -0.1 to +1.4% over the corners
(signoff sim calibrated, nominal runs).

Reproduced with ``signoff sim signoff/ligaf.toml calibrated --corner tt
--samples 0 --at fsel=150`` on a copy of the project with the swap taken out:
model_err_pct -1.47 to -1.45%, against +0.42 to +0.44% with it.
