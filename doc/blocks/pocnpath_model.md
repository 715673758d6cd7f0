# pocnpath_model

pocnpath_model is a real-number SystemVerilog model of the whole filter as a periodically time-varying circuit. It runs in Icarus Verilog 13 (`iverilog -g2012`) with a fixed time step, and it is written as the circuit is. Every capacitor has one state: the floating C_d of the I and Q pairs in banks A and B, and C_rf on each of the four RF nodes (rfa_p, rfa_n, rfb_p, rfb_n). The port is the differential source EMF behind 25 Ω on each side, and R_iso joins each port node to each bank's RF node. The switches are conductances 1/R_sw gated by the four 25% phases (bank B's may have its own R_sw), and each bank's two Nauta cells drive g·v/2 between its I and Q capacitors. The output is the difference of the two banks' RF-node voltages times the gm_out gain.

| Port | Direction | Type | Description |
|---|---|---|---|
| en_bias | in | logic | low turns the shift cells off (g = 0) |
| en_lo | in | logic | low holds every phase low |
| cd_trim | in | logic [2:0] | C_d trim code, 3 is nominal |
| emf | in | real | differential source EMF (V) |
| out | out | real | differential output of gm_out into the next stage (V) |

Icarus 13 takes `input real` and `output real` ports, so the model uses them directly.

| Parameter | Meaning | tt value |
|---|---|---|
| F_LO | LO frequency, the filter's centre (Hz) | 400e6 |
| R_SW | on resistance of one of bank A's switches at its own level (Ω) | 75.6 |
| R_SW_B | the same for bank B, R_SW unless given (Ω) | 74.7 |
| C_D | floating C_d of one I or Q pair at code 3 (F) | 38.58e-12 |
| C_RF | capacitance on each RF node (F) | 212e-15 |
| G_A, G_B | g of one main inverter of bank A and bank B (S) | 2.138e-3, 2.304e-3 |
| R_ISO | isolation resistor, one per side per bank (Ω) | 268 |
| R_PORT_HALF | half of the port resistance (Ω) | 25 |
| GAIN_OUT | gm_out difference gain | 1.406 |
| T_EDGE | conductance ramp at each end of a phase (s) | 20e-12 |
| T_STEP | fixed time step (s), at most T_lo/200 | T_lo/200 |

Every parameter comes from the block runs of benches/model_blocks.sp at the corner of the run, with the bias and the rail of the IP setting vcm and vddgm:
- R_sw of each bank from a switch as drawn, 1 mV across it, at its bank's own level. Each bank's two shift cells form a gyrator whose baseband nodes reach the bank's RF node through quarter-width switches held on (the average of a switch that conducts a quarter of the period), and the RF nodes meet at the port through R_iso. The level is midway between the baseband and the RF node. Bank A's weaker cells hold its baseband a few mV above bank B's, so its switches are slightly more resistive.
- R_iso from one rsil as drawn, 1 mV across it.
- g of bank A and bank B from a ±5 mV sweep of gm_nauta_down and gm_nauta_up with their outputs held at vcm.
- C_d at code 3 from a bank with its switches off, at 1 MHz.
- C_rf on the extracted core held in phase 1 with gm_out on its RF nodes, from the imaginary part of the admittance of bank A's RF nodes driven differentially at the centre, less the on switch into the baseband's virtual ground, which the model holds itself.
- GAIN_OUT from gm_out driven A against B with the LNTA pair as its load, at the centre.

T_EDGE is fixed at 20 ps: the 10 to 90% gate edges of lo_gen are 24 to 32 ps over the corners, and the conductance turns on over the part of the edge above vcm + Vth. model/tt_parameters.json holds the tt values; `make model-parameters` writes it from the model_response bench at tt and the gm_out bench (for the 1 GHz gain that the sweeps interpolate).

## Equations

The phases follow ph1, ph2, ph3, ph4, each a quarter of the LO period. A phase's conductance ramps linearly from zero to 1/R_sw (1/R_SW_B in bank B) over T_EDGE at the start of its quarter and back to zero over T_EDGE at the end, so no two phases conduct at once. ph1 and ph3 reach the I pair with opposite polarity, and ph2 and ph4 the Q pair. Each pair is therefore a series branch of R_sw, C_d and R_sw across the bank's RF nodes. With a = (G₊ + G₋)/2 and b = (G₊ − G₋)/2 for the pair's two phases, and d the RF-node difference,

- C_d·dv_I/dt = b_I·d − a_I·v_I − s·(g/2)·v_Q
- C_d·dv_Q/dt = b_Q·d − a_Q·v_Q + s·(g/2)·v_I

where s = +1 for bank A (cell I to Q straight, Q to I crossed) and −1 for bank B. Bank A moves below f_lo and bank B above it. Each RF node has C_rf to ground, R_iso to its port node, and the pair currents.

The RF nodes are stiff (about 300 Ω against 0.1 pF), so the model integrates implicitly, with backward Euler for the first step after a start and second-order Gear after that. Each step is solved exactly by elimination in the order of the circuit: each bank's two C_d equations (a dense 2 by 2 system) reduce to an admittance and a current at its RF nodes, the RF nodes reduce to the port, and the port's two nodal equations give the port voltages, from which every state is found again. A general 10 by 10 solve gave the same output to 12 digits but took 0.8 ms a step in Icarus, eight times as long.

cd_trim scales C_D by the ratio of the pair's cap_cmim units at the code to those at code 3. Each pair has 24 fixed units and 1, 2 and 4 switched units on each of its two flipped halves, so the code gives 24, 26, ... 38 units and code 3 gives 30. The on resistance of the trim switches is not in the model.

While en_lo is low the model holds its C_d states and takes no steps, and out is zero because both banks are equal. It restarts from the held states when en_lo rises. en_bias is read at every step.

## Running it

measure/model.py writes a testbench around the model for a tone set, compiles and runs it in a folder outside the repository, and returns the complex gain of each tone over the available EMF/2 with the phasor method and settling check of the filter testbenches. The tones are ramped on over 30 ns. The time step is the largest even number of femtoseconds at most T_lo/200 that divides the grid period. The testbench drives emf half a step ahead of the model and reads out half a step after it, so the two never race.

```
python3 -m measure.model rej50 --params model/tt_parameters.json --centre 400e6
python3 -m measure.model filter --params model/tt_parameters.json --centre 1e9
```

rej50 drives the centre and ±50 MHz on a 10 MHz grid, filter drives every filter offset on a 5 MHz grid, and --centre also sets f_lo. The command exits non-zero on a bad parameter file, a failed compile or run, a missing or short output and a window that has not settled. A rej50 run at 400 MHz takes about 5 CPU-seconds and a filter run at 1 GHz about 18.

`make model-sweeps` runs the tuning range, the trim ends and the LO harmonics and writes the results to the model sweeps record, with a plot.

## Verification

tests/test_model.py compares the model, with C_rf = 0 and square phases, with the averaged network of the design equations at 400 MHz. The model's centre is lower by the 4-path conversion loss (2√2/π)², −1.83 dB, and every level at ±5, ±10 and ±50 MHz relative to the centre agrees within 0.06 dB, against a tolerance of 0.15 dB. Code 7 agrees in the same way with 38/30 of C_d. Halving the step from T_lo/200 to T_lo/400 moves rej50 at 400 MHz by 0.005 dB. The tests also check the enables and that bad parameters, an off-grid tone, a model that does not compile, a short output and an unsettled window all fail.

At tt with the parameters above, the model gives rej50 = 38.58 dB and gain_db = 2.86 dB at 400 MHz (`python3 -m measure.model rej50 --params model/tt_parameters.json --centre 400e6`, commit 75efaa2). The extracted core gave 38.5 dB at tt in the filter400 run of commit c2f0463, so the two agree within 0.1 dB. The model has no mismatch, so the switch-resistance floor of the two banks cancels exactly, and its rej50 is set by the shape of the shifted pair. With δ = 2·g·R_th = 1.67 and f_p = 2.77 MHz (R_th = 372 Ω), the ideal difference response gives 38.6 dB. The 8% split of g between the banks takes 0.1 dB off in the averaged network, and the switching, the edges and C_rf together raise the model's figure by about 0.05 dB.

Note that asym5 does not agree as well. The model gives 0.78 dB at 400 MHz and 0.57 dB at 1 GHz, with the +5 MHz tone higher at both, while filter400 and filter1g on the extracted core gave 0.13 and 0.24 dB at tt (commit f381f51), with the composite centre crossing f_lo between the two. The model's C_rf holds only the switches and gm_out's input, and leaves out the wires of the drawn core, so it moves both banks down less than the transistors do.
