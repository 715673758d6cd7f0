# Offset of the banks' transconductors

The capacitance on each bank's RF node moves both banks the same way, down in frequency, by an amount that grows with f_lo, so the −5 MHz tone came out higher than the +5 MHz tone and asym5 reached 1.64 and 1.87 dB at the wcs, 85 °C crossings at 1 GHz (trim1g, extracted core, commit dc462bb, limit 1.5 dB). The plan cures it by giving the two banks unequal shifts.

## Cause of the first miss

The first offset gave bank A 4% more g and bank B 4% less, taken from the netlist's comment that bank A moves up. asym5 at the two crossings rose to 1.73 and 1.94 dB instead of falling (commit db4b25c). The signed levels of the RF nodes in filter400 at tt showed that bank A's node peaks 5 MHz below the centre (+4.7 dB at −5 MHz against −3.2 dB at +5 MHz), so bank A moves down in RF, and the stronger cells had gone to the wrong bank.

## Fix

Bank B, which moves up, now has gm_nauta_up with 8% more g, and bank A gm_nauta_down with 8% less. The netlist's comments say which way each bank moves. asym5 at the crossings fell to 0.97 and 1.21 dB (commit 9705cfa) and to 0.47 and 0.78 dB with the junction areas of the extraction corrected (CI run of commit c2f0463). At 400 MHz the offset now slightly overshoots (the +5 MHz tone higher by 0.13 dB at tt and 0.33 dB at slow_cold), which is inside the row.
