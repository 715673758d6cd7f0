# Filter bench CPU time, second pass

The long benches overran their CPU budgets, and filter400 (17.9 CPU-minutes in CI) hit its 20-minute time-out on a loaded machine. Three changes bring the CPU down: shorter runs, looser step control in the long decks only, and a settling check that needs less simulated time.

## Where the time goes

A 400 MHz run spends about 91% of its CPU in model evaluation (matrix load), at 3.8 Newton iterations per time point. With `tran 10p`, the default maximum step is 10 ps, which sets 100 of the 115 time points per nanosecond at a 400 MHz centre. The first 100 ns of mismatch400 (seed 1, tt, schematic) were run with each setting alone:

| Step control | Time points | Newton iterations | CPU |
|---|---|---|---|
| reltol 1e-3, TMAX = TSTEP (10 ps) | 11,525 | 43,313 | 78.8 s |
| TMAX 25 ps | 7,768 | 37,493 | 70.5 s |
| TMAX 40 ps | 7,209 | 34,483 | 72.4 s |
| TMAX 25 ps, trtol 10 | 6,925 | 32,849 | 61.8 s |
| TMAX 25 ps, reltol 2e-3 | 6,403 | 27,495 | 69.7 s |
| TMAX 25 ps, reltol 2e-3, trtol 10 | 5,607 | 23,709 | 53.3 s |

The machine was shared, so CPU seconds scatter by about 10% and the iteration count is the steadier measure. The last line is used in filter400, filter1g and mismatch400 (`.option reltol=2e-3 trtol=10` in the deck, `tran 10p T 0 25p`). iip3 keeps its own step control and its 500 ns, because its third-order product moved by 4% at reltol 2e-3 with trtol 10 (+0.16 dB of oob_iip3_dbm) and by 12% at reltol 1e-3 with trtol 10 (−0.49 dB), both with TMAX 25 ps. It stays at about 10 CPU-minutes in CI, over its budget of 8. The block benches keep the project's settings.

## Settling

The window still covers the last whole grid period. The check window is no longer the grid period before it but one that starts a quarter period earlier, and the check compares the size of each tone, because the far bins of the filter keep turning in phase by 5 to 8% between such windows long after their size has settled (filter400 at tt). A tone whose size moves by more than 2% stops the measurement. That limit corresponds to about 0.17 dB, and a transient with a 60 ns decay trips it while it still biases the window by more than about 1.5%.

On the waveforms of the 800 ns runs at tt, every filter400 and filter1g figure was within 0.05 dB of its final value for windows ending at 500 ns or later, and the largest size change in the check was 1.1% at 500 ns, 1.8% at 520 ns and 0.7% at 540 ns. Both decks now end at 540 ns. The tones still start together at 0 ns. An averaged model of the two banks (f_p = 2.6 MHz, δ = 1.7) settled no sooner with the tones ramped on over 20 to 80 ns, because the in-band tones ring with the filter's own poles whatever their start.

In mismatch400 the far tones are ramped on over 20 ns, so they do not ring in the centre bin while the feedthrough is read, and they are read with a Hann window, because their bins lie 5 bins from the centre tone's start transient (on the 800 ns run the Hann reading of the far tones was within 0.01 dB of the plain one once settled). The centre tone starts at 200 ns and the run ends 360 ns later. See the note on the mismatch feedthrough window for why it can't start sooner.

## Result

All runs at tt on the schematic of the first circuit, with signoff sim, CPU from the ngspice log (Total analysis time) on a shared eight-core machine that ran about 1.3 to 2.1 times slower than the CI run of commit 9a41ad6. The before runs use the decks of commit 4c49c92. The after runs use the decks of commits 530cfd8 (filter400, filter1g), 0903e7f and 3838e85 (mismatch400 at 540 and 560 ns) and 94431e4 and 1350418 (the two iip3 trials, both since reverted).

| Bench | Before | After | Ratio | Budget (CI CPU) | After, scaled to CI |
|---|---|---|---|---|---|
| filter400 | 1610 s (800 ns) | 791 s (540 ns) | 0.49 | 8 min | 8.8 min |
| filter1g | 1349 s (800 ns) | 588 s (540 ns) | 0.44 | 8 min | 4.6 min |
| mismatch400, seed 1 | 621 s (750 ns) | 360 s (540 ns) | 0.58 | 4.5 min | 5.1 min |
| mismatch400, seed 2 | 634 s (750 ns) | 325 s (540 ns) | 0.51 | 4.5 min | 4.5 min |
| mismatch400, seed 2 | 634 s (750 ns) | 339 s (560 ns) | 0.53 | 4.5 min | 4.7 min |
| iip3, reltol 2e-3, trtol 10 (not kept) | 1222 s (500 ns) | 693 s (500 ns) | 0.57 | 8 min | 5.7 min |
| iip3, trtol 10 (not kept) | 1222 s (500 ns) | 918 s (500 ns) | 0.75 | 8 min | 7.6 min |

The before run of filter400 was stopped by signoff's 20-minute time-out and was rerun as the same deck in plain ngspice. The last column is the ratio times the CI figure (17.9, 10.6, 8.8 and 10.1 CPU-minutes), so filter400 is still about 10% over its budget.

| Figure | Before | After | Change |
|---|---|---|---|
| filter400 gain_db | 0.1761 | 0.1715 | −0.005 dB |
| filter400 dev5_db | 0.5032 | 0.5055 | +0.002 dB |
| filter400 asym5_db | 0.0302 | 0.0269 | −0.003 dB |
| filter400 drop10_db | 11.269 | 11.313 | +0.044 dB |
| filter400 rej50_db | 39.878 | 39.900 | +0.023 dB |
| filter400 improvement_db | 28.891 | 28.984 | +0.092 dB |
| filter400 lnta_offset_v | −11.6 µV | −2.9 µV | |
| filter1g gain_db | 1.021 | 1.065 | +0.043 dB |
| filter1g dev5_db | 0.337 | 0.367 | +0.029 dB |
| filter1g asym5_db | 0.0892 | 0.0909 | +0.002 dB |
| filter1g drop10_db | 11.369 | 11.393 | +0.024 dB |
| filter1g rej50_db | 40.051 | 40.039 | −0.012 dB |
| filter1g power_mw | 15.464 | 15.504 | +0.26% |
| filter1g lnta_offset_v | −12.8 µV | −19.9 µV | |
| iip3 oob_iip3_dbm, reltol 2e-3, trtol 10 | 21.986 | 22.150 | +0.164 dB |
| iip3 centre_gain_db, reltol 2e-3, trtol 10 | 0.173 | 0.154 | −0.019 dB |
| iip3 oob_iip3_dbm, trtol 10 | 21.986 | 21.497 | −0.489 dB |
| iip3 centre_gain_db, trtol 10 | 0.173 | 0.172 | −0.000 dB |
| mismatch400 rej50_db, seed 1, 540 ns | 40.355 | 40.294 | −0.061 dB |
| mismatch400 rej50_db, seed 2, 540 ns | 39.925 | 39.809 | −0.116 dB |
| mismatch400 rej50_db, seed 2, 560 ns | 39.925 | 39.857 | −0.067 dB |

mismatch400 first ended at 540 ns, where seed 2 moved by more than 0.1 dB, so the deck now ends at 560 ns. The 560 ns run of seed 2 was the signoff deck of that seed run in plain ngspice with only the stop time changed. Seed 1 was not rerun at 560 ns.

The IIP3 product is itself still moving at 500 ns: in the before run oob_iip3_dbm read 22.31, 22.30, 22.19, 22.07 and 21.99 dBm for windows ending at 420 to 500 ns, so a 0.1 dB comparison of that figure is only as good as the run it is made on.

Of the +0.092 dB in improvement_db, the shorter run accounts for +0.015 dB (the 800 ns waveform read at 540 ns) and the looser step control for the rest, through the single-bank reference (ref_rej50_db 10.986 before, 10.917 after).

## Slow corner

filter400 was run once at slow_cold with the 540 ns deck (commit 530cfd8, signoff sim, 644 s). The settling check passed. Against the CI run of commit 9a41ad6 at slow_cold (800 ns), rej50_db read 43.55 against 43.7 dB, improvement_db 36.99 against 37.0 dB, drop10_db 15.15 against 15.1 dB and asym5_db 0.031 against 0.029 dB, but dev5_db 1.87 against 2.05 dB and gain_db 0.69 against 0.77 dB. The slower poles at slow_cold leave the passband figures about 0.2 dB short of settled at 540 ns, within the check's 2%. filter1g, mismatch400 and iip3 were not run at slow_cold or fast_hot, and filter400 was not run at fast_hot.

## On the drawn core

On the extracted core the trimmed crossing run at ss with wcs passives, 85 °C and 1.14 V still moved its +50 MHz tone by 3.0% at 540 ns (filter1g deck through the trim bench, 2026-12-21), and the first circuit's slow_cold passband figures already read 0.2 dB short of settled there. filter400 and filter1g therefore end at 640 ns, and the trimmed crossing runs at 740 ns, which costs about 18% and 37% more CPU than the 540 ns decks.
