# f_lo feedthrough from the phase tracks

The first drawn core ran its four RF tracks and its four phase tracks side by side on Metal4 at a 1.5 µm spacing, in the order rfa_p, rfb_p, rfa_n, rfb_n, ph1 to ph4. rfb_n lay next to ph1 over the whole track length and took 7.6 fF from it, against 1.4 to 2.6 fF between every other pair of RF and phase nets (project extraction, 2026-12-21). ph1 has a strong component at f_lo, so that one coupling put an f_lo tone into bank B's n node alone, which gm_out passes as a difference. With no mismatch the output at f_lo before the centre tone started was 1.9 mV against 6.3 mV for the centre tone (mismatch400, tt, extracted, no mismatch), and filter1g read a centre gain of 7.8 dB and a dev5 of 5.9 dB at tt, because the feedthrough falls in the centre tone's bin.

A grounded Metal4 track now runs between the RF group and the phase group, tied to a substrate tap at its left end. rfb_n then takes 1.47 fF from ph1, and every RF node sees the four phases alike within the pattern that cancels between the banks. DRC and LVS of the core pass with it (`signoff run signoff/npath_core.toml --only drc,lvs`, 2026-12-21).

## The R_iso risers

The shield track left an f_lo tone 20.6 dB below the centre tone's response at the output (mismatch400, tt, extracted core of commit e57ea6a, no mismatch). The per-net couplings of the extraction showed its source. Each R_iso riser climbs on Metal2 through the track band in the gap between two switches, 1.5 µm from the gate riser of the switch to its right. The p-side risers sit beside ph2 switches and the n-side risers beside ph4 switches, so rfa_p took 2.63 fF from ph2 and 1.49 fF from ph4 while rfa_n took 1.42 fF and 2.58 fF (bank B alike). The difference of ph2 and ph4 is strong at f_lo, and the coupling did not cancel in the bank difference, because the two banks' RF nodes have different impedances at the centre.

A grounded Metal2 strip now runs on each side of every R_iso riser through the track band, tied to the shield track. Every RF node then takes 1.35 to 1.48 fF from each phase, and the p and n nodes of a bank differ by at most 0.08 fF on any phase (project extraction of commit dc462bb). DRC and LVS of the core pass with the strips (`signoff run signoff/npath_core.toml --only drc,lvs`, 2026-12-21). With them filter400 at tt read dev5 0.80 dB instead of 1.37 dB (extracted core, commit dc462bb, against the run of commit 4e79c39).
