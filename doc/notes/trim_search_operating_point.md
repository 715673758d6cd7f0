# Trim search operating point

## Cause

The trim search holds one bank in phase 1 with its other switches off, so the Q pairs and every trim unit whose switch is off have no DC path to ground. At ss with wcs passives and 85 °C the operating point failed dynamic gmin, true gmin and source stepping, and ngspice fell back to a transient operating point without saying so in the figures. The 1 Tohm shunt of the configuration's spice options was too weak to help.

## Fix

benches/trim_search.sp sets `.option rshunt=1e9` for its own AC run. Run on the schematic bank of commit 4a7bab8 (scratch decks, not a signoff run) with a header for each crossing, the search converged without stepping at ss with wcs passives and 85 °C, ff with bcs passives and −20 °C, ff with wcs passives and 85 °C, ss with bcs passives and −20 °C and at tt, and the nominal-code pole moved by 0.01% (4.3970 MHz with the transient operating point, 4.3973 MHz with the shunt, at ss, wcs, 85 °C). The tt pole at code 3 was 5.4889 MHz, on the trim target. measure/trim.py now refuses a search whose log shows a transient operating point.
