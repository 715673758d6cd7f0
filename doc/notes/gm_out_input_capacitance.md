# gm_out input capacitance

The input devices showed about 87 fF per input node at tt, mostly the Miller part of Cgd, since the inverter output swings about twice the gate voltage in antiphase. This adds to C_rf and to θ. Each gate now also drives a dummy device (0.9 of the input device's width at its length, drain and source tied) on the opposite output, which swings in phase with the gate. This cancels most of the Miller current. A ratio of 1.0 gave 44 fF but went negative at slow_cold. The ratio is now 0.9, which pays for the longer input NMOS (24/0.16 µm) and gives 57 fF at tt, 20 fF at slow_cold and 72 fF at fast_hot.
