# gm_out input capacitance

The input devices showed about 87 fF per input node at tt, mostly the Miller part of Cgd, since the inverter output swings about twice the gate voltage in antiphase. This adds to C_rf and to θ. Each gate now also drives a dummy device (0.9 of the input device's width at its length, drain and source tied) on the opposite output, which swings in phase with the gate. This cancels most of the Miller current. A ratio of 1.0 gave 44 fF but went negative at slow_cold. The ratio is now 0.9, which pays for the longer input NMOS (24/0.16 µm) and gives 57 fF at tt, 20 fF at slow_cold and 72 fF at fast_hot.

At the higher impedance level the RF node can take at most 50 fF from gm_out, and 0.9 gave 57 fF at tt. Shrinking the pairs would have cost the gain row at fast_hot (0.46 dB of margin), so the cancellation ratio was raised instead. On the gm_out testbench at tt (schematic, 2026-12-21) a ratio of 0.96 gave 51.8 fF, 0.97 gave 50.9 fF and 0.99 gives 49.1 fF, with 3.5 fF at slow_cold and 67.9 fF at fast_hot, so the input never turns negative. The gain is unchanged (2.96 dB at tt, 0.49 dB at fast_hot).
