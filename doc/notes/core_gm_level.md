# Core rejection with the first-circuit gm_nauta

The first core400 runs missed the core's 35 dB row by 20 dB. With the re-levelled bank (R_th of about 370 Ω) and the gm_nauta of the first circuit, which was sized for R_th of about 90 Ω, the shape factor δ = 2·g·R_th is several times its design value of 1.7, so the two banks sit far apart and their difference has no flat band. At tt the extracted core gave rej50 of 15.2 dB with the centre at −10.2 dB re the available input (core400, own extraction, 2026-12-21), signoff's finger-by-finger extraction gave 15.1 dB, and the schematic 11.4 dB.

The cure is the gm_nauta scaled to a quarter of its main fingers (g of about 2.4 mS). The layout script takes the gm_nauta sizes from the netlisted cell, so the core follows it without edits. With that cell the extracted core gave 36.2 dB at tt with the centre at −2.8 dB (core400 at commit cc6c524, own extraction, 2026-12-21).
