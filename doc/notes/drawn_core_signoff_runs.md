# First sign-off runs on the drawn core

The re-levelled filter (R_th about 370 Ω, C_d 40.7 pF per pair at code 3, g about 2.3 mS) was run through `signoff run` of all three configurations in a clean clone on 2026-12-21, with the core extracted from its layout (commit 4e79c39, before the mismatch start moved to 300 ns). The run was stopped before the mismatch samples finished. What it showed:

| Run | Corner | Figures |
|---|---|---|
| npath_core configuration | all | SIGNOFF PASS: DRC with MIM.gR, LVS, pex, layout fault caught, core_rejection 40.2, 45.3 and 37.0 dB |
| filter400 | tt | rej50 40.06 dB, improvement 29.4 dB, dev5 1.37 dB, asym5 0.43 dB, gain 3.11 dB |
| filter400 | slow_cold | rej50 43.89 dB, dev5 3.72 dB (limit 3), drop10 16.1 dB, gain 4.66 dB |
| filter400 | fast_hot | rej50 37.09 dB, improvement 24.6 dB, dev5 0.31 dB, gain 0.95 dB |
| trim400, code 0 | ss, wcs, 85 °C, 1.14 V | dev5 3.19 dB (limit 3), rej50 42.9 dB |
| trim400, code 7 | ff, bcs, −20 °C, 1.26 V | rej50 37.55 dB, dev5 0.24 dB |
| trim1g, code 0 | ss, wcs, 85 °C, 1.14 V | dev5 4.03 dB, asym5 1.61 dB (limits 3 and 1.5) |
| trim1g, code 1 | ff, wcs, 85 °C, 1.14 V | dev5 4.79 dB, asym5 1.83 dB |
| mismatch400 | tt, samples 1 to 5 | four of five refused: the f_lo output moved by 2.8 to 3.3% of the centre response before the centre tone at 200 ns; sample 5 rej50 39.17 dB |

Each filter400 run took 1,545 to 1,635 s of ngspice analysis time and each mismatch sample 808 to 872 s, on a machine with every core busy.

## Causes found so far

- The passband at slow_cold and at the hot wcs crossings closes because R·C rises further than the design window allows. R_sw is now 22% of R_th and rises by half at slow transistors in the cold, so R_th rises by about 12% there on top of the 10% of wcs capacitors.
- The extracted RF nodes carry 53 to 57 fF of wiring on top of the switches and gm_out, so the parasitic shift at 1 GHz exceeds its budget at the hot wcs crossings (asym5 1.6 to 1.8 dB).
- A systematic f_lo tone remains at the output with no mismatch, −20.6 dB below the centre tone's response at tt (mismatch400 at tt, extracted core with the shield track, no mismatch). It falls in the centre tone's bin of filter400 and filter1g. The phase-to-RF coupling of the drawn core now cancels between the banks, so its source lies elsewhere and was not found.

## Fixes

- The systematic f_lo tone came from the R_iso risers, each beside one phase's gate riser; grounded strips beside the risers removed it (design note on the phase-to-RF coupling).
- The merged extraction counted the RF nodes' diffusion about four times over, which added about 43 fF to each RF node; layout/junctions.py mends it (design note on the junction area of the merged extraction).
- The composite centre now sits on f_lo through the 8% offset of the banks' transconductors, and C_d is 2% under its first value, which brings slow_cold inside the window (design note on the passband window).

With these the CI run of commit c2f0463 met every filter row at the three sign-off corners and every trimmed crossing row, and each mismatch sample passed its feedthrough check (README).
