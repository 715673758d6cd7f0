# mismatch400 feedthrough window not settled

## Cause

With the far tones ramped on and the centre tone moved to 150 ns, the f_lo output read over 50 to 150 ns was 0.059 of the centre response where the settled value is about 0.07 (seed 1, tt, schematic). The baseband offsets start from the operating point, not from the switched steady state, and ring out with the in-band poles (about 230 ns period, 60 ns decay). The subtraction was therefore 1.5% of the centre response off, and rej50_db came out 0.14 dB low at 340 ns after the centre start. The first settling check compared windows a quarter period apart and missed it, because the 50 to 150 ns window sits on a turning point of the ringing.

## Fix

The centre tone starts at 200 ns, so the feedthrough is read over 100 to 200 ns. The measurement compares that window with one half a period earlier and stops when the f_lo output moved by more than 2% of the centre response. The window that ended at 150 ns moved by 2.03% and now fails. In the first bench (abrupt tones, centre start at 250 ns), windows ending at 200 ns moved by 1.23% and 1.58% (seeds 1 and 2), and windows ending at 250 ns by 0.71% and 0.82%.

## On the drawn core

With the extracted core the f_lo output is larger, and in the first CI run on it the window that ended at 200 ns moved by 2.8 to 3.3% of the centre response in four of the first five samples (mismatch400, tt, extracted, 2026-12-21), so the measurement refused them. The centre tone now starts at 300 ns and the run ends 360 ns later, at 660 ns, which adds about 18% to every sample's CPU time.

## Reading through the ring

Waiting for the ring to die out cost most of the 660 ns, so mismatch400 now reads through it. The centre bin of the output rings with one pole pair, that of the two shifted banks. Fitted to the centre tone's start in samples 1 to 3 of the 660 ns deck (tt, extracted core, 2026-12-21), the pair sat at +4.27 to +4.39 MHz and −4.39 to −4.51 MHz from the centre with decay times of 54 to 56 ns, and nothing else in the bin was larger than 1.2% of it.

A sum of three DFT windows a spacing d apart, weighted from the two poles, passes a steady phasor and cancels both poles exactly. A bin Δ away from the centre sees the poles turned by Δ, and the weights take that into account. The measurement was first given the pair (+4.33 MHz and −4.44 MHz, 55 ns) and used 40 ns windows with d = 40 ns, so each reading spanned 120 ns:

| Reading | Windows | Read as |
|---|---|---|
| f_lo output before the centre tone, port leakage, ±50 MHz tones | 40 to 160 ns, checked against 20 to 140 ns | plain DFT, ±50 MHz tapered |
| centre tone and f_lo output | 220 to 340 ns, checked against 200 to 320 ns | plain DFT |

The 40 ns windows put the tones on a 25 MHz grid. The ±50 MHz bins have empty neighbours, and the centre bin, two bins away, falls on a zero of the Hann window. The centre tone starts at 160 ns and the run ends at 340 ns. The measurement refuses a run whose centre windows begin less than one window after the centre tone starts.

The check compares each reading with the one 20 ns earlier. The f_lo output, as a phasor, must agree within 0.5% of the centre response, the size of the centre response within 1%, and the far tones within 2%. With the given pair, samples 1 to 6 of the 340 ns deck (commit e1af973, tt, extracted core, 2026-12-21) moved by 0.01 to 0.15% and 0.01 to 0.31%, and gave rej50_db of 38.99, 38.35, 38.87, 38.47, 37.46 and 38.36 dB. A given pair that is wrong leaves part of the ring, which moves between the two readings. On the 340 ns run of sample 1, poles at ±4.2 MHz with 50 ns, or the given frequencies with a decay of 45 or 65 ns, moved the centre response by 1.1 to 1.6% and are refused. Pairs at ±4.0 MHz, ±4.5 MHz with 60 ns, ±4.7 MHz, or decays of 50 or 60 ns moved it by 0.29 to 0.88% only and pass with rej50_db 0.02 to 0.11 dB off, so fit the pair again whenever the banks' shift or bandwidth changes.

Read this way, the 660 ns runs of samples 1 to 3 gave rej50_db within +0.022 to +0.037 dB of the plain reading over the last 100 ns.

## Shorter readings

The pair was later moved with the banks' shift to +4.44 MHz and −4.53 MHz with 54 ns (comment in the sign-off configuration). The windows now stand d = 20 ns apart, so a reading spans 80 ns and, with the check 20 ns earlier, needs 100 ns. The centre tone starts at 120 ns and the run ends at 280 ns:

| Reading | Windows | Read as |
|---|---|---|
| f_lo output before the centre tone, port leakage, ±50 MHz tones | 40 to 120 ns, checked against 20 to 100 ns | plain DFT, ±50 MHz tapered |
| centre tone and f_lo output | 200 to 280 ns, checked against 180 to 260 ns | plain DFT |

The centre windows begin 60 ns after the centre tone starts, 40 ns after its ramp ends. A run that ended at 260 ns, with the centre windows 20 ns after the ramp, read every figure within 0.05 dB as well, but its centre response moved between the two readings by up to 0.89% of the 1% that the check allows (sample 13), too close for a sign-off row. At 280 ns the 20 samples moved by 0.02 to 0.49% (centre response), 0.05 to 0.89% (far tones, 2% allowed) and 0.02 to 0.25% (f_lo output, 0.5% allowed).

Against the 340 ns deck with d = 40 ns, both run as `signoff sim` of mismatch400 on the extracted core at tt on 2026-12-21 (the 340 ns deck from commit 3b19c69), the 280 ns deck gave rej50_db within 0.050 dB, feedthrough_db within 0.10 dB and lo_leakage_dbm within 0.37 dB (at −91 dBm) on every one of the 20 samples, and the mean minus three sigma 37.045 dB against 37.067 dB.

Closer windows are more sensitive to a wrong pair. On samples 1 to 3 of the 280 ns run, poles at ±4.2 MHz with 50 ns, ±4.0 MHz, ±4.5 MHz with 60 ns, or the given frequencies with decays of 45, 50, 60 or 65 ns were refused on 14 of 21 trials. Those that passed read rej50_db −0.20 to +0.15 dB off (±4.7 MHz: −0.06 to +0.06 dB; ±4.5 MHz with 60 ns on sample 3: −0.20 dB), against 0.02 to 0.11 dB with d = 40 ns. Fit the pair again whenever the banks' shift or bandwidth changes.

## On the drawn blocks

With lo_gen, gm_out and bias_rail drawn, the RF nodes carry about 60 fF more, and the CI run of commit 7f85ecb refused two of the 20 samples: in sample 4 the −50 MHz tone moved by 2.7% between its two readings, and in sample 7 the f_lo output moved by 0.57% of the centre response. A fit of the centre tone's start in samples 1 to 3 put the pole pair at +4.54 to +4.74 MHz and −4.43 to −4.69 MHz with decay times of 51.0 to 51.6 ns, and the measurement now takes their mean (+4.62 MHz, −4.54 MHz, 51.4 ns). Read again with that pair, the 20 runs of that CI run passed but sample 4, whose −50 MHz tone still moved by 2.8%, because its far tones had not settled by the first window. The centre tone now starts at 160 ns and the run ends at 320 ns, which puts the readings 40 ns later. A copy of sample 4's deck with that timing gave rej50_db 37.10 dB and passed every check.

## Step control

The deck ran with the filter benches' looser step control (reltol 2e-3, trtol 10). Sample 4 at tt sat at the edge of the far tones' 2% check with it: the CI run of commit 3eed249 refused it because its +50 MHz tone moved by 2.5% between its two readings, and the CI run of efd092f, with the same layout, read it. Sample 4's deck from the 3eed249 run, run again alone, was refused again with the same 2.5%, and with reltol 1e-3 (the configuration's) and trtol 7 (ngspice's default) it passed with rej50_db 37.16 dB. The deck now uses those two settings.

With them, `signoff sim signoff/pocnpath.toml mismatch400 --corner tt` on the extracted blocks (development machine, 2026-12-24) read every one of the 20 samples: rej50_db 36.75 to 38.87 dB, mean minus three sigma 36.33 dB (36.33 dB in the CI run of efd092f). The 20 runs took 64.6 CPU-minutes of ngspice analysis time, against 46.1 and 49.7 minutes with the looser settings in the CI runs of efd092f and 3eed249, and the longest took 3.8 minutes of wall time against the bench's time-out of 20.
