# f_lo feedthrough from the phase tracks

The first drawn core ran its four RF tracks and its four phase tracks side by side on Metal4 at a 1.5 µm spacing, in the order rfa_p, rfb_p, rfa_n, rfb_n, ph1 to ph4. rfb_n lay next to ph1 over the whole track length and took 7.6 fF from it, against 1.4 to 2.6 fF between every other pair of RF and phase nets (project extraction, 2026-12-21). ph1 has a strong component at f_lo, so that one coupling put an f_lo tone into bank B's n node alone, which gm_out passes as a difference. With no mismatch the output at f_lo before the centre tone started was 1.9 mV against 6.3 mV for the centre tone (mismatch400, tt, extracted, no mismatch), and filter1g read a centre gain of 7.8 dB and a dev5 of 5.9 dB at tt, because the feedthrough falls in the centre tone's bin.

A grounded Metal4 track now runs between the RF group and the phase group, tied to a substrate tap at its left end. rfb_n then takes 1.47 fF from ph1, and every RF node sees the four phases alike within the pattern that cancels between the banks. DRC and LVS of the core pass with it (`signoff run signoff/npath_core.toml --only drc,lvs`, 2026-12-21).
