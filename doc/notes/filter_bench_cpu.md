# Filter bench CPU time

The whole-filter testbenches simulate every transistor of the IP around the extracted core for several hundred nanoseconds, so they take nearly all of CI's simulation time. To fit CI's 200 CPU-minutes with the model and power-up benches added, a mismatch400 sample must take at most 3.5 CPU-minutes, filter400 at most 7, filter1g at most 6, iip3 at most 8 and each trim row at most 6, all with every core busy.

Every CPU figure below is ngspice's own analysis time (Total analysis time in the run's log) on the extracted npath_core. The machine had every core busy, or nearly so, during all of these runs, so the figures overstate the CPU of a run alone, and runs on the same machine scattered by about 20% in CPU per Newton iteration. When you compare two settings, compare the iteration and time-point counts that `rusage all` prints, and check every figure of the bench against the project's settings before you keep one.

## Where the time goes

About 88% of a run is model evaluation (matrix load) of the PSP transistors, at 3.7 to 4 Newton iterations per time point. The time points are set by the circuit's own edges and by the truncation error, not by TMAX. On the first 80 ns of filter400 at tt, TMAX 50 ps in place of 25 ps removed 12% of the points and 8% of the iterations, and on filter1g it removed none. KLU in place of Sparse 1.3, and abstol 1e-10 with vntol 1e-5, each changed the iteration count by less than 2% (filter1g, first 80 ns). A 340 ns mismatch400 sample takes about 20,000 time points and 77,000 iterations.

Most of the simulated time used to be settling. Every tone that starts rings with the in-band pole pair of the two shifted banks. Fitted to the 640 ns runs of filter400 and filter1g, the pair sits at ±4.4 MHz from the centre with a decay time of 53 to 56 ns at tt, at ±3.5 MHz with 76 to 79 ns at slow_cold and at ±5.1 to ±5.5 MHz with 44 to 47 ns at fast_hot. Reading plain DFT windows, a bench had to wait until that ring had died below its tolerance:
- filter400 and filter1g settle at slow_cold only after about 600 ns (design note on the settling check).
- mismatch400 reads the f_lo output before its centre tone and the centre tone after it, so it waited for the ring twice and ran 660 ns.
- The third-order product of iip3 still moved by 0.4% a period at 420 ns.
- The far tones of core400 drift slowly at slow_cold and settle after 660 ns, so core400 ended at 720 ns. With its centre fitted (`--fit`) it now ends at 460 ns: the 720 ns waveforms of the CI run of commit 8ca5d82, read to 460 ns with the fit, gave rej50_db of 39.251, 38.901 and 36.455 dB at tt, slow_cold and fast_hot against 39.248, 38.918 and 36.455 dB read to 720 ns, and both settling checks passed.

## Reading through the ring

Because the ring is one pole pair, the benches now read the tones with that ring removed instead of waiting for it.

mismatch400 and iip3 run at tt alone, so their measurement is given the pair (first +4.33 and −4.44 MHz with 55 ns, now +4.44 and −4.53 MHz with 54 ns after the banks' shift moved). A sum of three DFT windows 20 ns apart (40 ns before the last change), weighted from the two poles, passes a steady tone and cancels the ring exactly. Each reading is repeated 20 ns earlier, and a pair that does not match the circuit leaves a ring that moves between the two, which the measurement refuses once it moves the figures by more than about 0.1 dB. The design note on the mismatch400 feedthrough window gives the windows, the tolerances and how wrong a pair it catches. The pair must be fitted again whenever the banks' shift or bandwidth changes.

filter400 and filter1g run at three corners, where the pair moves by about 20%. Their measurement (`--fit`) fits the pair itself. It takes the complex envelope of the output at the centre, filtered over one centre period twice and sampled every nanosecond, and fits it with the seven steady tones and two decaying poles (variable projection, scipy's least_squares over the two poles, with the tones and ring amplitudes solved linearly). A pole may decay no slower than half the fitted span, so it can't stand in for a tone. The fit is made from 60 ns and from 110 ns to the end of the run, and the run is refused when:
- the fit leaves more than 5% of the centre tone unexplained,
- the fitted ring is still more than 10% of the centre tone at the end,
- any in-band tone differs by more than 1% between the two fits.

The ±50 MHz tones are read with a Hann window over the last grid period and checked against windows a quarter and half a period earlier, as without `--fit`. The fit assumes one in-band pole pair. In a synthetic run with a third pole at +1.5 MHz and 120 ns decay, 20% of the tone size, the two fits agreed and the centre gain came out 0.15 dB low, while the same pole at 30% and 150 ns was refused. If the filter's order or topology changes, compare a `--fit` run with a run long enough for the windowed reading before you rely on it.

## Changes

| Bench | Change | Why it holds |
|---|---|---|
| mismatch400 | f_lo output, port leakage and ±50 MHz tones read from 40 to 160 ns and the centre tone from 220 to 340 ns with the ring cancelled, 40 ns windows, the centre tone at 160 ns, runs of 340 ns instead of 660 ns | rej50_db of samples 1 to 3 within +0.013 to +0.042 dB of the 660 ns deck (table below) |
| filter400, filter1g | in-band tones fitted with the ring (`--fit`), runs of 400 ns instead of 640 ns | at tt, slow_cold and fast_hot every in-band figure within 0.022 dB and rej50_db within 0.080 dB of the 640 ns runs (tables below) |
| iip3 | product and centre gain read with the ring cancelled, product held within 2% between the last two readings, runs of 280 ns instead of 420 ns | oob_iip3_dbm +0.057 dB and centre_gain_db +0.001 dB against the 420 ns run read plainly |
| every filter reading | ±50 MHz tones read with a Hann window, every tone also checked against a window half a grid period earlier | design note on the settling check |
| mismatch400 (later) | the ring-cancelling windows 20 ns apart instead of 40 ns, the centre tone at 120 ns, the f_lo output, port leakage and ±50 MHz tones read from 40 to 120 ns and the centre tone from 200 to 280 ns, runs of 280 ns instead of 340 ns | on all 20 samples rej50_db within 0.050 dB, feedthrough_db within 0.10 dB and lo_leakage_dbm within 0.37 dB of the 340 ns deck, three sigma 37.045 against 37.067 dB (design note on the mismatch400 feedthrough window) |
| iip3 (later) | the ring-cancelling windows 20 ns apart instead of 40 ns, runs of 240 ns instead of 280 ns | oob_iip3_dbm 22.195 against 22.178 dBm and centre_gain_db 2.6797 against 2.6798 dB, from runs of both decks |
| trim400, trim1g | in-band tones fitted, the filter run after the trim search ends at 400 ns instead of 620 ns | at all four crossing corners, every figure of the 620 ns runs read to 400 ns within 0.029 dB of the 620 ns reading (table below) |
| trim400, trim1g (earlier) | the filter run after the trim search ends at 620 ns instead of 740 ns | at all four crossing corners, every figure of the 740 ns waveforms read at 620 ns was within 0.03 dB, with at most 0.7% in the settling check |
| core400 | 720 ns instead of 800 ns, and the filter benches' step control (reltol 2e-3, trtol 10, TMAX 25 ps); then 460 ns with the centre fitted | rej50_db within 0.02 dB at tt, settled at slow_cold; within 0.017 dB at every corner |
| iip3 | strong tones ramped on over 40 ns, TMAX 25 ps | the abrupt start rang in the passband on the product's own bin, so the product still moved by 5 to 8% a period at 440 to 480 ns |

The iip3 measurement also stops when the centre gain of the small-signal filter changes by more than 2% between its last two readings. The trim search is an AC run of eight held banks that takes a few seconds, so it was left alone.

## CPU time

| Bench | Corner | Before | After | Target |
|---|---|---|---|---|
| mismatch400, samples 1, 2, 3 | tt | 592, 608 s (9.9, 10.1 min) for samples 1 and 2, 8.2 min on average in CI | 251, 253, 212 s (4.2, 4.2, 3.5 min) | 3.5 min |
| filter400 (filter and single-bank reference) | tt | 1,002 s (16.7 min) | 487 s (8.1 min) | 7 min |
| filter400 | slow_cold | 1,032 s (17.2 min) | 588 s (9.8 min) | 7 min |
| filter400 | fast_hot | 1,056 s (17.6 min) | 588 s (9.8 min) | 7 min |
| filter1g | tt | 822 s (13.7 min) | 351 s (5.8 min) | 6 min |
| filter1g | slow_cold | 756 s (12.6 min) | 408 s (6.8 min) | 6 min |
| filter1g | fast_hot | 762 s (12.7 min) | 393 s (6.6 min) | 6 min |
| iip3 (two filters) | tt | 1,018 s (17.0 min) | 744 s (12.4 min) | 8 min |
| mismatch400, 20 samples (later change) | tt | 1,663 s (27.7 min) with the 340 ns deck | 1,416 s (23.6 min) with the 280 ns deck | 70 min |
| iip3 (two filters, later change) | tt | 238 s (4.0 min) with the 280 ns deck | 201 s (3.3 min) with the 240 ns deck | 8 min |
| trim400 (search and filter) | ss_wcs_hot | 466 s (7.8 min) | about 280 s (4.7 min) | 6 min |
| trim400 (search and filter) | ff_bcs_cold | 550 s (9.2 min) | 279 s (4.6 min) | 6 min |
| trim1g (search and filter) | ss_wcs_hot | 640 s (10.7 min) | about 380 s (6.3 min) | 6 min |
| trim1g (search and filter) | ff_wcs_hot | 812 s (13.5 min) | 476 s (7.9 min) | 6 min |

The before runs of mismatch400 samples 1 and 2 and of iip3 are `signoff sim` runs of the unchanged decks of commit 334eb26 (the circuit of c2f0463). Sample 3 was stopped to free its core for the iip3 run. The before runs of filter400 and filter1g are those of the CI run of c2f0463 (README). The after runs are `signoff sim` runs of commits 1f27c79 (mismatch400), a9a2b7a (filter400, filter1g) and d1c6e73 (iip3), all on the extracted core, on 2026-12-21 with five to nine simulations on the eight cores. The mismatch400 after runs took 75,364, 78,102 and 77,549 iterations over 20,133, 20,949 and 21,083 time points. The decks' step control is unchanged. CPU fell by 43 to 58%, more than the simulated time (48% for mismatch400, 37.5% for the filter benches), partly because the machine was less loaded than in CI.

The runs of the later change are `signoff sim` runs on the extracted core on 2026-12-21, the before decks from commit 3b19c69 and the after decks from the commit that brought them: mismatch400 with eight jobs on the eight cores, iip3 alone. The machine was far less loaded than in the CI runs before (where the 340 ns samples took 59.5 and 77.6 CPU-minutes in all), so compare the two columns with each other only: both fell by 15 to 16%, a little less than the simulated time (18% and 14%).

The trim rows' before runs are `signoff sim` runs of the 620 ns filter runs with the windowed reading of commit d1c6e73. The 400 ns trim runs of commit 221067d were made at ff_bcs_cold and ff_wcs_hot, and their figures are exactly those of the 620 ns waveforms read to 400 ns with `--fit` (table below). At ss_wcs_hot they were not run: the figures are the 620 ns waveforms read to 400 ns, and the CPU is the 620 ns run's scaled by 0.59, the ratio that the two other corners showed. The trim search adds a few seconds.

filter400 still overruns its target by 15 to 40%, filter1g at slow_cold and fast_hot by 10 to 13%, trim1g at ff_wcs_hot by a third, and iip3 by about half (12.4 min against 8).

## Figures

Each before figure is a run of the unchanged deck on the same circuit, read with the measurement of its own commit. Sample 3 of mismatch400 comes from a run of the 660 ns deck in the main tree's build folder on 2026-12-21, whose samples 1 and 2 agree with the runs above to every printed digit. The filter400 and filter1g figures at 640 ns come from runs made the same day before the CI run of c2f0463. Their filters are the same circuit (the 400 ns runs reproduce their waveforms read to 400 ns exactly), but their single-bank reference is the one from before c2f0463, so improvement_db is compared with the CI run's three digits.

| Figure | Sample 1 | Sample 2 | Sample 3 |
|---|---|---|---|
| mismatch400 rej50_db, 660 ns deck | 38.974 | 38.309 | 38.852 |
| mismatch400 rej50_db, 340 ns deck | 38.993 | 38.350 | 38.866 |
| mismatch400 feedthrough_db, 660 ns deck | −8.148 | −11.558 | −12.762 |
| mismatch400 feedthrough_db, 340 ns deck | −8.245 | −11.628 | −12.809 |
| mismatch400 lo_leakage_dbm, 660 ns deck | −80.22 | −74.91 | −69.99 |
| mismatch400 lo_leakage_dbm, 340 ns deck | −79.90 | −75.09 | −70.05 |

The 660 ns readings of the f_lo output still held 0.1 to 0.5% of the centre response in ring, which moves feedthrough_db by up to 0.1 dB and the port leakage by up to 0.3 dB. Neither is a row of the specification.

| Figure | tt 640 ns | tt 400 ns | slow_cold 640 ns | slow_cold 400 ns | fast_hot 640 ns | fast_hot 400 ns |
|---|---|---|---|---|---|---|
| filter400 gain_db | 2.678 | 2.679 | 4.178 | 4.156 | 0.547 | 0.547 |
| filter400 dev5_db | 0.350 | 0.352 | 2.598 | 2.592 | 0.540 | 0.539 |
| filter400 asym5_db | 0.135 | 0.136 | 0.327 | 0.323 | 0.040 | 0.040 |
| filter400 drop10_db | 10.204 | 10.209 | 14.661 | 14.651 | 7.047 | 7.054 |
| filter400 rej50_db | 38.535 | 38.530 | 38.551 | 38.605 | 35.826 | 35.831 |
| filter400 improvement_db (CI) | 27.9 | 27.921 | 32.2 | 32.215 | 23.4 | 23.403 |
| filter1g gain_db | 3.500 | 3.502 | 5.210 | 5.188 | 0.533 | 0.533 |
| filter1g dev5_db | 0.519 | 0.519 | 2.429 | 2.423 | 0.419 | 0.418 |
| filter1g asym5_db | 0.237 | 0.236 | 0.097 | 0.094 | 0.216 | 0.216 |
| filter1g drop10_db | 10.112 | 10.115 | 14.814 | 14.802 | 6.808 | 6.809 |
| filter1g rej50_db | 38.279 | 38.276 | 38.289 | 38.369 | 35.486 | 35.487 |
| filter1g power_mw | 10.115 | 10.115 | 8.663 | 8.663 | 12.165 | 12.165 |

The 640 ns figures are read as before the change (plain windows). The rej50_db differences at slow_cold (+0.054 and +0.080 dB) come from the tapered far tones, which the 640 ns waveforms give as well (design note on the settling check). The 0.022 dB of gain_db at slow_cold is within what the 640 ns reading still moves there: its centre tone changed by 1.3% in size over the last grid period. lnta_offset_v moved by less than 16 µV.

| Figure | 420 ns, plain windows | 280 ns, ring cancelled |
|---|---|---|
| iip3 oob_iip3_dbm | 21.420 | 21.477 |
| iip3 centre_gain_db | 2.699 | 2.701 |

| Figure | ss_wcs_hot 620 ns | ss_wcs_hot 400 ns | ff_bcs_cold 620 ns | ff_bcs_cold 400 ns |
|---|---|---|---|---|
| trim400 code | 0 | 0 | 7 | 7 |
| trim400 gain_db | 2.616 | 2.601 | 1.221 | 1.222 |
| trim400 dev5_db | 1.566 | 1.567 | 0.420 | 0.419 |
| trim400 asym5_db | 0.105 | 0.104 | 0.117 | 0.118 |
| trim400 drop10_db | 12.964 | 12.972 | 7.673 | 7.679 |
| trim400 rej50_db | 40.017 | 39.988 | 36.431 | 36.423 |

| Figure | ss_wcs_hot 620 ns | ss_wcs_hot 400 ns | ff_wcs_hot 620 ns | ff_wcs_hot 400 ns |
|---|---|---|---|---|
| trim1g code | 0 | 0 | 1 | 1 |
| trim1g gain_db | 3.422 | 3.410 | 1.906 | 1.905 |
| trim1g dev5_db | 1.812 | 1.813 | 1.723 | 1.724 |
| trim1g asym5_db | 0.465 | 0.466 | 0.776 | 0.775 |
| trim1g drop10_db | 12.811 | 12.817 | 11.628 | 11.634 |
| trim1g rej50_db | 39.853 | 39.826 | 40.104 | 40.097 |
| trim1g power_mw | 8.895 | 8.895 | 9.687 | 9.687 |

The 620 ns trim runs passed the stronger settling check at all four corners, and their figures agree with the CI run of c2f0463 to its printed digits (dev5 1.57, 1.81 and 1.72 dB, asym5 0.47 and 0.78 dB, rej50 36.4 dB).

## Trials

| Trial | Run | Result |
|---|---|---|
| mismatch400 with plain 20 ns windows on a 50 MHz grid | the 660 ns samples 1 to 3, read offline | the f_lo output came within 1% of the centre response only 140 to 180 ns after the start, and the centre tone stayed within 1% only from 260 ns after its own start, so the run could not have ended much before 500 ns; not kept |
| mismatch400 with the far tones ramped over 60 ns, and with no tones at all, to separate the ring out of the operating point from the far tones' start | plain ngspice of the sample 1 deck, 300 ns | stopped before the end once the ring was cancelled in the reading; no figures |
| mismatch400 with a free matrix-pencil fit of the centre bin | the 660 ns samples, offline | the fit took decaying components ±200 MHz from the centre for the ring and read the f_lo output up to 12% of the centre response off on 100 ns spans; not kept |
| ring cancelled with windows 20 ns apart | the 660 ns samples, offline | a pair 4 to 18% off moved the centre reading by 0.2 to 0.5 dB; not kept, 40 ns kept (0.08 to 0.33 dB for the same errors, the larger ones refused by the check) |
| ring cancelled with windows 60 ns apart | the same | less sensitive to the pair (0.15 dB at most) but 40 ns longer runs; not kept |
| mismatch400 centre reading checked as a phasor within 0.5% | the 340 ns samples and the 660 ns samples | 0.2 to 0.46% with the right pair, because the reading turns slowly in phase, too close to the limit for 20 samples; the check now compares sizes within 1% (0.01 to 0.31% on samples 1 to 3) |
| filter400 and filter1g with plain windows, the stronger check and a 600 ns stop | the 640 ns runs read offline | passes at every corner, every figure within 0.02 dB of 640 ns; not kept, because the fit allows 400 ns |
| fit with one running mean over a centre period, far tones fitted too | the same | filter1g rej50_db off by −0.19 to +0.13 dB even at 640 ns, from the image near twice the centre; two running means and tapered far tones kept |
| fit with a third free pole | the same, to 400 ns | a third pole in synthetic runs moved the figures by 0.05 dB at most, but the two fits of filter400 at fast_hot differed by 2.2%; not kept |
| fit with runs of 320 to 380 ns | the same | refused at 340 ns at every corner of filter400 and at 360 ns for filter1g at slow_cold; 380 ns passes, 400 ns kept for margin |
| iip3 with the ring cancelled, 240 to 320 ns | the 420 ns run of the unchanged deck, read offline | oob_iip3_dbm within +0.030 to +0.057 dB and centre_gain_db within 0.001 dB; refused below 240 ns; 280 ns kept |
| mismatch400 with windows 20 ns apart and the centre tone at 120 ns, ending at 260 ns | the 20 samples at tt, `signoff sim` | every figure within 0.05 dB of the 340 ns deck, but the centre response moved by up to 0.89% between the two readings against the 1% allowed; 280 ns kept |
| mismatch400 on a 50 MHz grid (20 ns windows) | the 340 ns samples of the CI run of 65377e7, offline | the far tones leaked into the centre bin; the 25 MHz grid kept |
| iip3 with windows 20 ns apart, read to 220 and 240 ns | the 280 ns run of the CI run of 65377e7, offline | both passed the check; at 240 ns oob_iip3_dbm 22.195 against 22.178 dBm and centre_gain_db within 0.001 dB; 240 ns kept for margin |
| a two-step centre tone onset in mismatch400 that cancels the ring in the circuit | not run | the ring-cancelling reading made it unnecessary |
| step control (gear against trap, reltol, trtol, TMAX, chgtol, abstol, vntol, the clock's shape) | not run this time | the earlier trials stand (below) |

Earlier trials on commit dc462bb:

| Trial | Result |
|---|---|
| filter400 with trtol 20 (tt, plain ngspice of the signoff deck) | 852 s, and 13% fewer iterations than trtol 10 over the first 80 ns, but improvement_db moved by +0.125 dB through ref_rej50_db (−0.097 dB) |
| filter400 with trapezoidal integration (tt, plain ngspice) | every figure within 0.012 dB of the gear run and 122,906 iterations against 132,614 for gear even at trtol 20, but 925 s on the loaded machine; not run at slow_cold or fast_hot, where gear was chosen against timestep failures |
| filter1g with trapezoidal integration (tt, first 80 ns) | 21% fewer iterations; not run in full |
| iip3 with reltol 2e-3 and trtol 10 besides the ramp (tt, 420 ns, plain ngspice) | 653 s, but oob_iip3_dbm 21.433 dBm, 0.25 dB below the 500 ns run, because the product rose by 4% |

## Time-outs

A run's time-out is `minutes` times the configuration's patience of 2. If you lengthen a deck or change its step control, measure it again and keep its `minutes` at twice its CPU. Every bench's `minutes` is at least twice its CPU in the tables above, which were measured with every core busy, so each time-out is at least four times that CPU and at least twice the wall time of the run on a loaded machine.

| Bench | Configuration | minutes | Time-out | CPU it covers |
|---|---|---|---|---|
| filter400 | pocnpath | 20 | 40 min | 588 s at slow_cold and fast_hot |
| filter1g | pocnpath | 14 | 28 min | 408 s at slow_cold |
| mismatch400 | pocnpath | 10 | 20 min | 253 s a sample |
| iip3 | pocnpath | 28 | 56 min | 744 s at tt |
| trim400 | crossings | 12 | 24 min | 279 s at ff_bcs_cold, about 280 s at ss_wcs_hot |
| trim1g | crossings | 18 | 36 min | 476 s at ff_wcs_hot |
| core400 | npath_core | 10 | 20 min | 207 s at tt |
