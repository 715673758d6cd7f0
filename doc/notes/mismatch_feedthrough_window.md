# mismatch400 feedthrough window not settled

## Cause

With the far tones ramped on and the centre tone moved to 150 ns, the f_lo output read over 50 to 150 ns was 0.059 of the centre response where the settled value is about 0.07 (seed 1, tt, schematic). The baseband offsets start from the operating point, not from the switched steady state, and ring out with the in-band poles (about 230 ns period, 60 ns decay). The subtraction was therefore 1.5% of the centre response off, and rej50_db came out 0.14 dB low at 340 ns after the centre start. The first settling check compared windows a quarter period apart and missed it, because the 50 to 150 ns window sits on a turning point of the ringing.

## Fix

The centre tone starts at 200 ns, so the feedthrough is read over 100 to 200 ns. The measurement compares that window with one half a period earlier and stops when the f_lo output moved by more than 2% of the centre response. The window that ended at 150 ns moved by 2.03% and now fails. In the first bench (abrupt tones, centre start at 250 ns), windows ending at 200 ns moved by 1.23% and 1.58% (seeds 1 and 2), and windows ending at 250 ns by 0.71% and 0.82%.

## On the drawn core

With the extracted core the f_lo output is larger, and in the first CI run on it the window that ended at 200 ns moved by 2.8 to 3.3% of the centre response in four of the first five samples (mismatch400, tt, extracted, 2026-12-21), so the measurement refused them. The centre tone now starts at 300 ns and the run ends 360 ns later, at 660 ns, which adds about 18% to every sample's CPU time.
