# Power-up testbench in ngspice with d_cosim

## Causes

- pocnpath_ctrl compiled with Icarus's default time unit of 1 s passed no events to ngspice: en_bias never rose. The wrapper benches/powerup_ctrl.sv now comes first in the compile and sets `timescale 1ns / 1ps` for both files.
- ngspice lowers trtol to 1 whenever XSPICE devices are present, which made the run several times longer. The deck sets `xtrtol` to the filter benches' 10.
- With both clock inputs held low through the rail wait, lo_gen's divider oscillated (design note on the divider with a stopped clock). The stopped LO source now rests at clk_p low and clk_n high.
- The first decks stopped with a time step too small shortly after en_lo: at fast_hot on the ibias pin with reltol 2e-3 (CI run of commit 8ca5d82), then at tt on the inner node of a buffer cell with reltol 1e-3 (CI run of commit f092324), and on ibias again in a scratch run. The LO swing was switched on by a comparison of en_lo, a step that Newton could not follow, and the bridges drove the buffer cells with no wire between them.

## Fixes

The deck keeps the configuration's reltol of 1e-3, each bridge reaches its sg13g2_buf_2 through 1 kΩ and 5 fF, and the LO swing comes up with the RC envelope of en_lo (tone_env, about 15 ns) instead of a comparison. With these the testbench ran through at tt, slow_cold and fast_hot (signoff sim on the extracted core, 2026-12-21, and the CI run of commit 30985ae). The testbench stays sensitive to ngspice's step control, so rerun it at every corner after any change to it.
