# Start-up testbench guessed its corner from the supply

## Cause

The startup testbench compared its forced-on reference with a design point that it picked from the supply voltage, because the deck is not told the corner. A run at 1.14 V and 85 °C with fast devices would have taken the slow_cold value and been voided, and the design points had to be rewritten with every change of the bias.

After the bias moved to the R_th replica, the planted fault of the kick's polarity no longer left the bias stuck off at tt and fast_hot. The circuit started from leakage there and settled with the inverted kick held on, at a higher current, and every case agreed with the reference.

## Fix

The reference is now judged only against floors that hold at every corner (icgm at least 2 µA, vddgm at least 0.3 V, vcm at least 0.1 V), and every case is compared with it as before. The enable case also reads icgm at 19 µs, while en_bias is low, and a bias that still sources more than 1% of the reference voids the run. The planted fault holds the mirror on while disabled (about 115 µA), so the testbench prints 10⁶ % at tt, slow_cold and fast_hot, while the working circuit sources 0.07 nA at tt and 6.0 nA at fast_hot (schematic, commit e65bb09).
