# gm_out floor leak at the crossings

## Cause

The floor leak of gm_out is its output for equal A and B signals over its difference gain, mean plus three sigma of 20 fixed-seed samples. It meets −50 dB at tt with little margin and misses it at seven crossings, worst at ss with wcs passives, 85 °C and 1.14 V (row cross_floor_leak). The leak comes from the mismatch of the input pairs, and the 2 nm gate-length term of the kit's mismatch dominates, because it does not shrink with area (design note on the gm_out floor leak). Each sample's leak also rises with the admittance of the tail node against the input devices' transconductance.

Reaching −50 dB at the worst crossing needs about 8 dB less leak, so the mismatch of the input pairs would have to fall by 2.5 times. With the gate-length term that means input devices about 2.5 times longer, and with the area terms about 6 times the area. Either one raises gm_out's input capacitance far above its budget of 50 fF on each RF node, which the passband symmetry at 1 GHz needs (design review DR-18).

## Attempts

| Attempt | Inputs (PMOS and NMOS, with their Miller dummies) | c_in at tt | gain at tt | floor leak at ss, wcs, 85 °C, 1.14 V (mean + 3σ) |
|---|---|---|---|---|
| design as drawn | 28/0.13 µm and 24/0.16 µm | 49.1 fF | 2.96 dB | −41.9 dB |
| 1: longer PMOS inputs (first cut, design note on the gm_out floor leak) | PMOS longer | 10 to 25 fF more | | 3 to 6 dB less at tt |
| 2: W and L × 1.5 | 42/0.195 µm and 36/0.24 µm | 116 fF | 2.07 dB | −37.8 dB |
| 3: W and L × 2 | 56/0.26 µm and 48/0.32 µm | 194 fF | 0.67 dB | −36.3 dB |

Attempts 2 and 3 are `signoff sim` runs of the gm_out testbench on copies of the schematic of commit 8ca5d82 with the four input devices and their four dummies scaled, at tt and at the crossing with 20 samples (signoff/crossings.toml), on 2026-12-21. Larger inputs made the leak worse, not better. They load the tail nodes and pull the operating point of the common-mode loop, so the gain at the crossing fell to −3.7 to −0.2 dB (attempt 2) and −8.4 to −4.7 dB (attempt 3) over the samples.

The miss therefore stays as it is. It would take another output stage, for example one with a trimmed or calibrated balance between its A and B inputs, and the mismatch rows of the whole filter still meet the specification at tt (rejection_mismatch, mean minus three sigma of 20 samples).
