# Model against transistors at slow_cold: the banks' switch resistance

## Cause

The first model bench took one R_sw for both banks, from a switch at the rail's vcm. It agreed with the short transistor run at tt (38.75 against 38.51 dB) and fast_hot (35.73 against 35.83 dB), but gave 43.20 dB at slow_cold against 38.46 dB on the transistors, 4.7 dB apart (model bench, extracted core, 2026-12-21). The model's floor cancels exactly between the banks, so its rejection is the shape of the shifted pair alone, which grows as f_p falls at slow_cold.

The transistors' floor does not cancel exactly. gm_nauta_up and gm_nauta_down scale only their main inverters by ±8%, not their diode and cross-coupled loads, so the two banks' baseband common modes differ. In the transistor run at slow_cold, averaged from 40 to 80 ns, bank A's baseband sat at 0.372 to 0.374 V and bank B's at 0.367 to 0.369 V, and their RF nodes at 0.375 and 0.373 V. With 0.22 V of overdrive there, bank A's switches are about 2% more resistive than bank B's, and the difference of the two banks' floors leaks to the output. In the model, 2% of R_sw imbalance at slow_cold brings rej50 from 43.2 to 37.7 to 37.9 dB.

## Fix

The model takes R_sw of each bank from its own level (benches/model_blocks.sp): each bank's two shift cells form a gyrator whose baseband nodes reach an RF node through quarter-width switches held on, both RF nodes meet at a port through R_iso, and a drawn switch is measured midway between each bank's baseband and RF levels. At slow_cold this gives 164.8 and 161.0 Ω (2.4% apart), and the model's rej50 became 38.20, 36.81 and 35.73 dB at tt, slow_cold and fast_hot, within 0.31, 1.65 and 0.10 dB of the transistor runs above (model_response bench, 2026-12-21).

The imbalance is a property of the design, not of the model. Scaling the loads of gm_nauta_up and gm_nauta_down with their main inverters would hold both banks at one level and raise rej50 at slow_cold towards the model's 43 dB. It was not done, because rejection_400 is met there with 3.5 dB of margin and the change would redraw the core.
