# Shared ngspice control code

The noise and bank_shift benches both find the held resonance of bank A. A control script read with `source` from inside `.control` replaced the loaded circuit with the script's empty one, so the next analysis ran on nothing. A `define`d function that used `vecmax` returned an empty value.

The peak search is now one vector expression in benches/resonance.spice, a file that holds only a `.control` section. ngspice runs the `.control` sections of a deck and of its includes in the order they appear, so each bench ends its first `.control` section after the ac sweep that makes the vector response, includes resonance.spice, and continues in a second section with the variable resonance_hz. Both benches gave the same held resonance as with the old loop (bank_shift at tt: 4.3055 MHz, shift_error_pct 0.31985 before and after).
