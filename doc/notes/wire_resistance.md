# Wire resistance of the drawn core

The whole-filter testbenches simulate npath_core from its merged, capacitance-only extraction, so the resistance of the routes between the RF tracks, the switches and the C_d arrays enters none of them. A difference of that resistance between bank A and bank B leaves part of the floor after the subtraction, which is the case that the design review feared (R2-1).

signoff/npath_core_rc.toml therefore simulates the core from signoff's own extraction with wire resistance (parasitics = "rc"), finger by finger. A transient of that netlist runs about eight times slower than of the merged one, so it runs benches/core_floor.sp instead: the core with its own bias and rail, fed from a floating 2 × 25 Ω source, with one phase held on at a time, in an AC run at 50 MHz. There C_d is a short, so each bank's RF node holds its floor, and the difference of the two banks is the floor that the subtraction leaves.

| Corner | Extraction | Floor of bank A | Floor left after the subtraction (worst phase) |
|---|---|---|---|
| tt | capacitance only | −7.0 dB | −63.9 dB |
| tt | with wire resistance | −5.6 dB | −54.5 dB |
| slow_cold | with wire resistance | −2.5 dB | −62.5 dB |
| fast_hot | with wire resistance | −6.6 dB | −53.1 dB |

All figures are relative to the available input, from `signoff sim` of core_floor on signoff/npath_core_rc.toml (and, for the first line, a scratch copy of signoff/npath_core.toml) at commit f892fea on 2026-12-21. The routes raise the floor by about 1.4 dB at tt and the leak by about 9 dB, but the leak stays at least 8 dB under the −45 dB of the row core_floor_leak, which keeps it 10 dB under the specification's rejection of 35 dB. The whole-filter rows still run on the capacitance-only extraction.

In the CI run of commit f092324, with the transconductors' nmos widened (design note on the common mode at the crossings), core_floor_leak was −54.4, −61.7 and −53.1 dB at tt, slow_cold and fast_hot.
