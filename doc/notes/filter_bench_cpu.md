# Filter bench CPU time

The whole-filter testbenches simulate every transistor of the IP around the extracted core for several hundred nanoseconds, so they take nearly all of CI's simulation time. filter400, filter1g, iip3 and each trim row have a budget of 8 CPU-minutes, a mismatch400 sample 4.5 and core400 4, each measured alone at tt (the trim rows at their own corner).

Every CPU figure below is ngspice's own analysis time (Total analysis time in the run's log) on the extracted npath_core of commit dc462bb, the tree with the shielded R_iso risers. The machine had every core busy during all of these runs (load average 7 to 9 on eight cores), so the figures are CPU with every core busy and overstate the CPU of a run alone. Runs on the same machine scattered by about 20% in CPU per Newton iteration. When you compare two settings, compare the iteration and time-point counts that `rusage all` prints, and check every figure of the bench against the project's settings before you keep one.

## Where the time goes

About 88% of a run is model evaluation (matrix load) of the PSP transistors, at 3.7 to 4 Newton iterations per time point. The time points are set by the circuit's own edges and by the truncation error, not by TMAX. On the first 80 ns of filter400 at tt, TMAX 50 ps in place of 25 ps removed 12% of the points and 8% of the iterations, and on filter1g it removed none. KLU in place of Sparse 1.3, and abstol 1e-10 with vntol 1e-5, each changed the iteration count by less than 2% (filter1g, first 80 ns).

Most of the simulated time is settling, and the slow corner sets it:
- The in-band tones ring with the filter's own poles after they start. filter400 at slow_cold settles only at about 620 ns. Read over a window ending at 540 ns, its dev5_db is 0.14 dB low while the settling check still passes, so filter400 and filter1g keep their 640 ns.
- The centre tone of mismatch400 needs 300 ns or more before its window. With the centre tone at 250 ns, the f_lo output before it would have moved by 1.3 to 1.8% of the centre response between windows half a period apart (seeds 1 to 3), too close to the 2% limit for 20 samples, so mismatch400 keeps its 300 ns start and 660 ns end.
- The far tones of core400 drift slowly at slow_cold. With the looser step control they settle after 660 ns (check 1.1% at 660 ns and 0.2 to 0.8% from 680 to 800 ns, rej50_db within 0.01 dB from 680 ns on), so core400 ends at 720 ns. The 720 ns deck gave 43.92 dB at slow_cold and 37.11 dB at fast_hot, both settled.

## Changes

| Bench | Change | Why it holds |
|---|---|---|
| trim400, trim1g | the filter run after the trim search ends at 620 ns instead of 740 ns | at all four crossing corners, every figure of the 740 ns waveforms read at 620 ns was within 0.03 dB, with at most 0.7% in the settling check |
| core400 | 720 ns instead of 800 ns, and the filter benches' step control (reltol 2e-3, trtol 10, TMAX 25 ps) | rej50_db within 0.02 dB at tt, settled at slow_cold (above) |
| iip3 | strong tones ramped on over 40 ns, TMAX 25 ps, 420 ns instead of 500 ns | the abrupt start rang in the passband on the product's own bin, so the product still moved by 5 to 8% a period at 440 to 480 ns; ramped, it moves by 0.4% at 420 ns |

The iip3 measurement also stops now when the centre gain of the small-signal filter changes by more than 2% between its last two periods, as it already did for the product. The trim search is an AC run of eight held banks that takes a few seconds, so it was left alone.

## CPU time

| Bench | Corner | Before | After | Budget |
|---|---|---|---|---|
| filter400 (filter and single-bank reference) | tt | 925 s (15.4 min) | unchanged | 8 min |
| filter1g | tt | 684 s (11.4 min) | unchanged | 8 min |
| mismatch400, seeds 1, 2, 3 | tt | 526, 423, 529 s (8.8, 7.0, 8.8 min) | unchanged | 4.5 min |
| iip3 | tt | 1,758 s (29.3 min) | 1,178 s (19.6 min) | 8 min |
| trim400 (search and filter) | ss_wcs_hot | 545 s (9.1 min) | 410 s (6.8 min) | 8 min |
| trim1g (search and filter) | ss_wcs_hot | 757 s (12.6 min) | 612 s (10.2 min) | 8 min |
| core400 | tt | 301 s (5.0 min) | 207 s (3.4 min) | 4 min |

The trim rows' CPU is the filter run's, because the search adds a few seconds. Every run is `signoff sim` of one bench at one corner with the extracted core. The before runs are of commit dc462bb: filter400 ran together with its slow_cold and fast_hot runs (slow_cold took 947 s), and the trim rows together with their other crossing corners. The after runs are of commits e270d9b (trim rows), 728e38a (core400) and cfd0b3a (iip3).

On this loaded machine filter400, filter1g and mismatch400 still overrun their budgets by 1.4 to 2 times, and iip3 and trim1g overrun theirs too. The rest of each run is settling and edges, which the bench can't remove without moving a figure.

## Figures

| Figure | Before | After | Change |
|---|---|---|---|
| iip3 oob_iip3_dbm | 21.682 | 21.640 | −0.042 dB |
| iip3 centre_gain_db | 2.530 | 2.555 | +0.024 dB |
| trim400 code | 0 | 0 | |
| trim400 gain_db | 2.435 | 2.444 | +0.009 dB |
| trim400 dev5_db | 2.381 | 2.382 | +0.001 dB |
| trim400 asym5_db | 0.744 | 0.744 | 0.000 dB |
| trim400 drop10_db | 13.494 | 13.491 | −0.003 dB |
| trim400 rej50_db | 42.017 | 42.004 | −0.013 dB |
| trim1g code | 0 | 0 | |
| trim1g gain_db | 3.070 | 3.074 | +0.004 dB |
| trim1g dev5_db | 2.993 | 2.994 | +0.000 dB |
| trim1g asym5_db | 1.636 | 1.636 | +0.000 dB |
| trim1g drop10_db | 12.884 | 12.880 | −0.004 dB |
| trim1g rej50_db | 41.543 | 41.520 | −0.023 dB |
| trim1g power_mw | 8.907 | 8.907 | 0.0% |
| core400 rej50_db | 40.107 | 40.092 | −0.016 dB |

The figures of the unchanged benches at tt (commit dc462bb) are, for reference: filter400 rej50_db 39.469, improvement_db 28.785, gain_db 2.532, dev5_db 0.805, drop10_db 10.767, asym5_db 0.439, lnta_offset_v −15 µV; filter1g rej50_db 39.133, gain_db 3.225, dev5_db 1.338, drop10_db 10.251, asym5_db 1.012, power_mw 10.13, lnta_offset_v −83 µV; mismatch400 rej50_db 39.797, 39.151 and 39.682 dB and feedthrough_db −17.98, −10.79 and −29.78 dB for seeds 1, 2 and 3.

## Trials not kept

| Trial | Result |
|---|---|
| filter400 with trtol 20 (tt, plain ngspice of the signoff deck) | 852 s, and 13% fewer iterations than trtol 10 over the first 80 ns, but improvement_db moved by +0.125 dB through ref_rej50_db (−0.097 dB) |
| filter400 with trapezoidal integration (tt, plain ngspice) | every figure within 0.012 dB of the gear run and 122,906 iterations against 132,614 for gear even at trtol 20, but 925 s on the loaded machine; not run at slow_cold or fast_hot, where gear was chosen against timestep failures |
| filter1g with trapezoidal integration (tt, first 80 ns) | 21% fewer iterations; not run in full |
| iip3 with reltol 2e-3 and trtol 10 besides the ramp (tt, 420 ns, plain ngspice) | 653 s, but oob_iip3_dbm 21.433 dBm, 0.25 dB below the 500 ns run, because the product rose by 4% |

## Time-outs

A run's time-out is `minutes` times the configuration's patience of 2. If you lengthen a deck or change its step control, measure it again and keep its `minutes` at twice its CPU. Every bench's `minutes` is at least twice its CPU in the table above, which was measured with every core busy, so each time-out is at least four times that CPU and at least twice the wall time of the run on a loaded machine.

| Bench | Configuration | minutes | Time-out | CPU it covers |
|---|---|---|---|---|
| filter400 | pocnpath | 32 | 64 min | 947 s at slow_cold |
| filter1g | pocnpath | 26 | 52 min | 684 s at tt, about 730 s at ff_wcs_hot (the trim1g run of the same deck) |
| mismatch400 | pocnpath | 18 | 36 min | 529 s a sample |
| iip3 | pocnpath | 40 | 80 min | 1,178 s at tt |
| trim400 | crossings | 16 | 32 min | 410 s at ss_wcs_hot, about 480 s at ff_bcs_cold |
| trim1g | crossings | 24 | 48 min | 612 s at ss_wcs_hot, about 700 s at ff_wcs_hot |
| core400 | npath_core | 10 | 20 min | 207 s at tt |

The figures marked about are the 740 ns runs at those corners scaled to 620 or 640 ns.
