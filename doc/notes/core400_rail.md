# core400 on a fixed rail, then unsettled on the real one

The first core400 deck held vddgm at a fixed 0.8 V and vcm at 0.33 V. At fast_hot the real rail sits near 0.62 V, so the fixed rail gave the gm_nauta cells far too much current, δ rose well above its design value and the extracted core rejected only 26.0 dB at ±50 MHz (core400, fast_hot, extracted, 2026-12-21). The deck now takes vddgm and vcm from the IP's own bias_cgm and rail_reg on the schematic, and the same corner gives 37.0 dB.

With the real rail the ±50 MHz tones of rfa − rfb still moved by 5.9% at tt and 16.4% at slow_cold between the last two 100 ns grid periods of the 500 ns run, and the measurement refused them. The far tones are about 40 dB below the centre in the difference, so a small slow drift moves them by several percent. Its source was not isolated (the port's common mode, which reaches vcm only through two 20 kΩ resistors, is the likeliest). The run was lengthened to 800 ns, which settles at every corner: 40.2 dB at tt and 45.3 dB at slow_cold (core400, extracted, 2026-12-21).
