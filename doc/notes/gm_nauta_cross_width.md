# gm_nauta output conductance did not follow the cross-coupled width

## Cause

Scaled to a quarter, the cell had two diode-load fingers and 2.25 fingers' worth of cross-coupled load, drawn as two fingers 9% wider than the unit. gout came out at 76 µS at tt instead of about 25 µS, and widening the two cross fingers further made it rise again (100 µS at 25% wider). At the held output a wider finger sits at a different point of its own transfer curve, so its gm per µm is lower and the cross load cancels less than its width suggests.

## Fix

The cross-coupled loads are three narrow fingers with 7.5% more total width than the diode loads (nmos 17.2 µm, pmos 34.4 µm). gout is 27.5 µS at tt, 13.9 µS at slow_cold and 42.9 µS at fast_hot (gm_nauta testbench, schematic, commit 8115a34), and the smallest of 20 mismatch samples at slow_cold is 2.4 µS. gout falls by about 6 µS for each 1% of extra cross width.
