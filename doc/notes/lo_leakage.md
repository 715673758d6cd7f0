# LO leakage at the RF port

mismatch400 prints lo_leakage_dbm for every sample: the differential RF port voltage at f_lo, read before the centre tone starts (40 to 120 ns, with the in-band ring cancelled as described in the design note on the mismatch400 feedthrough window), as power into the 50 Ω source. Only the ±50 MHz tones are on then, and they fall in other bins. For scale, one test tone of 10 mV EMF offers −36 dBm.

## Cause

Offsets on the baseband capacitors (the input offsets of the gm_nauta cells and the unequal charge injection of the switches) are commutated by the switches into a square wave at f_lo on each bank's RF node. Through R_iso it reaches the port, and through gm_out the output, where it appears as the f_lo feedthrough that the bench subtracts from the centre tone (feedthrough_db). The phase drives also couple through the switch overlap capacitance, but the differential four-phase arrangement cancels that part as far as the switches match. Without mismatch the leakage is −106.7 dBm, so it comes from mismatch alone.

The port and output amplitudes are not proportional from sample to sample (correlation −0.47), because the port sees the leakage of both banks added while gm_out takes their difference.

## Result

At tt, schematic with estimated wire loads, 20 fixed seeds (1 to 20), 400 MHz centre:

| Figure | Value |
|---|---|
| mean of lo_leakage_dbm | −66.6 dBm |
| sigma | 4.2 dB |
| mean + 3 sigma | −53.9 dBm |
| worst sample (seed 9) | −57.9 dBm |
| best sample (seed 12) | −75.3 dBm |
| power average over the 20 seeds | −64.7 dBm |
| no mismatch | −106.7 dBm |

The offsets still ring out of the operating point at 200 ns. Read half a grid period earlier (50 to 150 ns), the level differs by −1.2 to +1.8 dB, so each sample is good to about 2 dB and the statistics to about 1 dB. Seed 12, which moved most, was run to 400 ns without the centre tone: its leakage read −75.3 dBm for the window ending at 200 ns and settled at −76.8 to −77.0 dBm from 300 ns on.

| Seed | lo_leakage_dbm | Level 50 ns earlier | Output at f_lo |
|---|---|---|---|
| 1 | −70.3 | +1.1 dB | 328 µV |
| 2 | −62.7 | +0.1 dB | 322 µV |
| 3 | −65.2 | −0.4 dB | 853 µV |
| 4 | −72.9 | −1.1 dB | 883 µV |
| 5 | −66.6 | −0.6 dB | 736 µV |
| 6 | −71.6 | −0.6 dB | 1799 µV |
| 7 | −64.7 | +0.2 dB | 488 µV |
| 8 | −68.8 | +0.6 dB | 1077 µV |
| 9 | −57.9 | −0.6 dB | 202 µV |
| 10 | −63.5 | −0.5 dB | 321 µV |
| 11 | −61.5 | −0.8 dB | 647 µV |
| 12 | −75.3 | −1.0 dB | 1023 µV |
| 13 | −70.5 | −0.3 dB | 1371 µV |
| 14 | −68.6 | −1.2 dB | 1228 µV |
| 15 | −63.6 | +1.3 dB | 1479 µV |
| 16 | −62.4 | +0.4 dB | 1172 µV |
| 17 | −66.1 | +1.8 dB | 1056 µV |
| 18 | −67.7 | +0.2 dB | 1119 µV |
| 19 | −65.8 | +0.7 dB | 192 µV |
| 20 | −66.2 | −0.6 dB | 1205 µV |

## Runs

Seeds 1 and 2 are full signoff sim runs of mismatch400 (540 ns deck of commit 0903e7f, the same up to 200 ns as the 560 ns deck of 3838e85), whose post.log printed −70.28 and −62.71 dBm. All 20 seeds and the run without mismatch are the same generated deck with only the seed and a stop time of 205 ns changed, run in plain ngspice, which gave the same −70.28 and −62.71 dBm for seeds 1 and 2. The 20 full samples of mismatch400 were not run with the new deck, so its rej50_db statistics are not renewed here.

## On the drawn core

The 20 samples of the CI run of commit c2f0463 (extracted core, tt, seeds 1 to 20) gave a mean of −73.6 dBm at the RF port, a sigma of 7.7 dB, a mean plus three sigma of −50.6 dBm and a worst sample of −61.2 dBm (seed 12). The output at f_lo lay between −24.3 and −4.7 dB below the centre tone's response, more than on the first circuit, because the gm_nauta cells are a quarter of their first size and their input offset sigma is 1.1 mV. Before the R_iso risers were shielded, the drawn core also had an f_lo tone of −20.6 dB with no mismatch at all (design note on the phase-to-RF coupling).
