# pocnpath_ctrl

pocnpath_ctrl is the synchronous power-up sequencer of the filter. On a request it powers the bias and the transconductor rail, waits for the rail, starts the phase generator, waits for the filter to settle and then asserts ready. It is written in SystemVerilog (rtl/pocnpath_ctrl.sv) and hardened with the stock OpenROAD flow. It has 16 registers, and every output is driven by a register.

| Port | Direction | Description |
|---|---|---|
| clk_ctrl | in | clock, 32 MHz nominal, closed at 50 MHz |
| rst_n | in | reset, active low, asserted asynchronously and released on a clock edge inside |
| en | in | request, asynchronous, synchronised by two registers |
| trim[2:0] | in | production trim code of C_d |
| en_bias | out | powers bias_cgm and rail_reg |
| en_lo | out | starts the phases of lo_gen |
| cd_trim[2:0] | out | C_d trim code of both banks |
| ready | out | the filter has settled |

## Sequence

After en has passed the two synchroniser registers, the controller asserts en_bias on the next clock edge. en_lo follows after the rail wait and ready after the filter wait. When en falls, the controller deasserts ready, en_lo and en_bias in that order on three successive clock edges. A request that is withdrawn during a wait drops whatever has been asserted, in the same order. The wait counter is reloaded on every cycle while en is low, so a request that returns during the shutdown waits for the rail again before en_lo.

cd_trim follows trim on every clock edge while en is low and the phases are stopped, and it is held from the moment the synchronised request rises until en_lo has fallen again. trim must therefore be stable when you assert en.

rst_n clears every output at once, without a clock. Its release passes two registers before it reaches the rest of the logic, so every register leaves reset on the same clock edge.

## Waits

Both waits are counted in clock cycles at the fastest clock of 50 MHz. At the nominal 32 MHz they last 1.56 times longer.

| Wait | Cycles | At 50 MHz | At 32 MHz | Settling it covers |
|---|---|---|---|---|
| rail, en_bias to en_lo | 64 | 1.28 µs | 2.0 µs | 0.27 µs at slow_cold |
| filter, en_lo to ready | 16 | 320 ns | 500 ns | within 0.22 dB after 300 ns at slow_cold |

The rail figure comes from the enable case of the startup testbench, the bias and the rail with their four gm_nauta cells stepped on by en_bias with the supply up. A copy of that case was run to 220 µs with a 20 ns maximum step (schematic, circuits of commit 334eb26, 2026-12-21). icgm, vddgm and vcm were all within 1% of their final values 0.27 µs after the start of the 100 ns enable edge at slow_cold, 0.25 µs at tt and 0.26 µs at fast_hot. The wait leaves nearly five times that. The start-up testbench also steps en_bias at the crossing of ss with bcs passives, −20 °C and 1.26 V, where its supply is decoupled.

The filter figure comes from the model bench's transistor run of the whole filter at slow_cold (extracted core, scratch run of benches/model400.sp to 400 ns, 2026-12-21), whose phases and tones start together. The centre gain read over the 100 ns window that ends 300 ns after the start was 4.23 dB, against 4.01 to 4.08 dB over the windows that end at 340 to 400 ns. Every whole-filter row holds the filter to its limits with more margin than that. The power-up testbench checks the wait on the transistors at every corner (row powerup_ready): the centre gain may move by at most 0.5 dB after ready.

## Verification

The testbench (tests/ctrl/ctrl_tb.sv) drives pocnpath_model with the controller's en_bias, en_lo and cd_trim, applies a 10 mV centre tone at 400 MHz, and runs the clock at 50 MHz. Each phasor is read over a whole number of LO periods, 200 points a period. The testbench checks that:
- the outputs hold their reset state during reset, and rst_n clears them at once while ready is high,
- en_lo rises no earlier than 1.28 µs after en_bias, and ready no earlier than 320 ns after en_lo,
- the output carries no centre tone (below −30 dB re the available input) in reset and during the rail wait, where the switches are open and the two banks cancel,
- the centre gain after ready lies within 2.7 ± 3 dB, the range of filter400 over the corners with room for the model,
- cd_trim never changes while en_lo is high or in the cycle where it falls, stays at its value from before the request, and follows trim while en is low,
- ready, en_lo and en_bias fall in that order on separate clock edges, also when the request is withdrawn during either wait.

It prints `failures = N` and stops with a time-out after 4000 cycles. Note that the model holds its output at zero while en_lo is low, so on the model the check of the rail wait catches an early en_lo but not a leak through open switches.

The reset test (tests/ctrl/ctrl_reset_tb.sv) holds rst_n low for six cycles with en and trim unknown or random, releases it between clock edges, and runs 4000 cycles of random requests and trim codes with a fixed seed. It counts every unknown or floating output bit at each output change and at each falling clock edge from the release on, and prints `unknown_outputs = N`.

`make ctrl-sim` (python3 -m measure.ctrl_sim) compiles and runs both in Icarus (`iverilog -g2012`) in a temporary folder and prints both counts. It fails on a compile error, a crash, a missing count or a time-out. `make rtl` lints the controller with Icarus and with yosys read_slang.

| Figure | Value |
|---|---|
| failures | 0 |
| unknown_outputs | 0 |
| centre gain after ready | 2.89 dB |

The figures are from `python3 -m measure.ctrl_sim` at commit 2e0bc3f on 2026-12-21, on the real-number model at its default typical parameters. The run took 12 CPU-seconds. Without the model, ctrl_sim fails.

The planted fault tests/faults/ctrl_rail_wait_reload.patch reloads the counter with the filter count while en is low, so en_lo follows en_bias after 320 ns. On a patched copy of commit 2e0bc3f the testbench reports `failures = 6`.

## Flow

`make ctrl-flow` (python3 -m measure.ctrl_flow) runs the stock OpenROAD flow for ihp-sg13g2 with the configuration in flow/ctrl/ in build/ctrl_flow, then times the routed netlist with OpenSTA, one corner at a time, with the flow's extracted parasitics and the constraints of flow/ctrl/pocnpath_ctrl.sdc. The flow repairs at the slow and fast corners together (CORNERS = slow fast).

The constraints are:
- clk_ctrl at 20 ns, with 0.2 ns of setup uncertainty and 0.05 ns of hold uncertainty,
- inputs driven by sg13g2_buf_4, arriving between 1 ns and 4 ns (20% of the period) after the clock edge,
- outputs loaded with 10 fF and given 4 ns (20% of the period) for the wiring into the analog blocks, with no hold requirement,
- a 5% derate on cell and net delays, early and late.

en and rst_n are asynchronous and trim is static, so these input delays only bound the path into the first register. The async reset release inside is timed by recovery and removal checks.

| Figure | Value |
|---|---|
| setup_slack_slow_ns (slow_1p08V_125C) | 14.91 ns |
| hold_slack_slow_ns | 0.427 ns |
| setup_slack_fast_ns (fast_1p32V_m40C) | 15.43 ns |
| hold_slack_fast_ns | 0.149 ns |
| route_violations | 0 |
| standard cells after synthesis (16 registers) | 55, 1,185 µm² |
| core area | 60 µm × 60 µm in a 100 µm × 100 µm die |

The figures are from `python3 -m measure.ctrl_flow` at commit d1ffadc on 2026-12-21, on the routed layout with the parasitics that the flow extracted. The run took 132 CPU-seconds and 160 s of wall time on a loaded machine, with OpenROAD on one thread. The flow buffers every port, so each output is a register followed by one buffer.
