# gm_out layout

gm_out is drawn by layout/gm_out.tcl. Each side (ina_p against inb_p, ina_n against inb_n) is drawn as two halves about its own horizontal axis. The half above the axis holds bank A's input capacitors and gate resistors, and the half below is the same drawing mirrored, with every net swapped for its twin (a for b, xp for xn). A gate node of bank A therefore has its B twin at the mirrored place, with the same wire, the same neighbours and the same distance to every other net.

Each input device and each neutralizing device is split into two halves of four fingers. The half above the axis holds A's and B's first halves side by side, and the mirrored half holds the second halves, so every pair forms a cross quad about the axis. The only gate wiring that is not mirrored is the metal3 piece where each gate net crosses the axis to reach its second half. The two pieces of a pair sit 3 µm apart, west of the rows.

From the west edge inwards a side contains the RF pins and their steps, the RF riser, the four input capacitors (A's two above the axis, B's two below), the gate jogs and axis crossings, the gate resistors, and then four rows per half: the input NMOS pair, the input PMOS pair, the NMOS tail and the PMOS tail with its trim device. The rows face the axis, so the gate tracks lie near it and the crossings stay short. Side 2 is drawn below side 1. The loads and the bias rows (with MPOFF and the standby inverter MIP, MIN and MNOFF) lie below and above the sides. The output, tail and bias nets leave the rows on metal5 spines east of them, and the output capacitors sit east of the vdd strap.

## Ports

| Port | Edge | Position (µm) | Layer |
|---|---|---|---|
| ina_p | west | y = 220.80 | metal4 |
| inb_p | west | y = 217.30 | metal4 |
| ina_n | west | y = 213.80 | metal4 |
| inb_n | west | y = 210.30 | metal4 |
| out_p, out_n | east | y = 267.7, 194.5 | metal5 |
| en_bias, nbias | south | x = 230.1, 231.8 | metal5 |
| vss | strap, south end | x = 66.1 to 86.1 | TopMetal2 |
| vdd | strap, north end | x = 235.3 to 255.3 | TopMetal2 |

The RF pins follow the core's order and 3.5 µm pitch (rfa_p 112.5, rfb_p 109.0, rfa_n 105.5, rfb_n 102.0 µm on its east side), so the macro can join them with straight wires. They sit midway between the two sides. Each pair steps from its pins to its own axis with its A and B turns 8 µm apart, so both routes have the same length and see the same neighbours. The block is 329.9 × 464.7 µm with 9,251 µm² of MIM.

## Checking the match

`python3 -m pytest -q -s tests/test_block_routes.py tests/test_gm_out_nodes.py` prints the supply drops, the RF route squares and the gate wire of every A and B gate node from the route report, and the total extracted capacitance of every gate node and input net from build/layout/gm_out_extracted.spice. It fails when a pair differs by more than 1 % in length or 1 fF in capacitance. The final drawing gives:

| Pair | A (fF) | B (fF) |
|---|---|---|
| gn1a, gn1b | 28.43 | 28.61 |
| gp1a, gp1b | 36.99 | 36.82 |
| gn2a, gn2b | 28.43 | 28.61 |
| gp2a, gp2b | 36.99 | 36.82 |
| ina_p, inb_p | 18.39 | 18.36 |
| ina_n, inb_n | 18.36 | 18.39 |

## Results by attempt

Every figure below comes from the gm_out testbench on the extraction that the Makefile writes today (capacitance only, devices rebuilt with their finger count), 20 mismatch samples at tt for the leak. Each step is kept on top of the ones before it. The widest gate pair is the largest A/B difference of the eight gate nodes.

| Layout | Leak tt (dB) | Leak samples (dB) | Mean + 3σ (dB) | Widest gate pair (fF) | c_in tt / slow_cold / fast_hot (fF) | Gain tt (dB) |
|---|---|---|---|---|---|---|
| Schematic | below −200 | −77.9 to −57.9 | −50.6 | 0 | 49.1 / 3.5 / 67.9 | 2.96 |
| Previous drawing, A B B A rows (tt only, no standby inverter) | −38.7 | −39.4 to −38.2 | −37.8 | 9.3 | 101.6 | 2.29 |
| Mirrored halves, kit cells flipped | −54.2 | −55.8 to −47.1 | −47.8 | 2.0 | 122.3 / 118.0 / 133.9 | 2.08 |
| Kit cells placed upright in both halves | −68.4 | −73.5 to −48.9 | −45.6 | 0.7 | 125.7 / 121.4 / 137.2 | 2.04 |
| Gate resistors moved west of the rows | −59.2 | −61.1 to −49.1 | −48.2 | 1.4 | 116.5 / 112.3 / 128.8 | 2.14 |
| xp and xn tracks 3 µm apart | −61.9 | −64.5 to −49.0 | −47.5 | 1.2 | 106.2 / 88.7 / 123.2 | 2.37 |
| Kit cells flattened into the top cell | −76.7 | −75.8 to −52.9 | −43.4 | 0.2 | 117.1 / 103.1 / 132.7 | 2.30 |
| Output and tail spines beside the side rows | −74.3 | −75.3 to −51.7 | −42.1 | 0.2 | 114.2 / 93.6 / 131.2 | 2.36 |
| Tail spines 9 µm from the output spines | −74.4 | −90.2 to −52.6 | −36.5 | 0.2 | 113.6 / 92.1 / 130.9 | 2.36 |
| Tail tracks 0.8 µm wide, 2 µm from their neighbours | −74.8 | −75.1 to −54.1 | −46.5 | 0.2 | 115.0 / 94.1 / 132.1 | 2.36 |
| Narrow straps at the finger ends (final) | −74.8 | −74.9 to −54.3 | −47.1 | 0.2 | 114.8 / 93.4 / 131.9 | 2.36 |

The rows before the flattening were extracted hierarchically, and their c_in is about 10 fF lower only because that extraction drops part of the substrate capacitance (see below).

The project's leak row (at most −50 dB, mean + 3σ of 20 samples) is still missed, although every sample of the final drawing is below −54 dB and the schematic's worst is −57.9 dB. The statistic is taken on the figure in dB, and a good part has a leak near zero, whose logarithm spreads widely. Removing a real asymmetry can therefore worsen the row: the tail spines moved away from the outputs lowered the mean from −61.4 to −63.3 dB and lifted the worst sample, but one sample fell to −90 dB and the mean + 3σ rose from −42.1 to −36.5 dB. A figure printed as a linear ratio would not punish good parts this way.

The extracted block leaks more than the schematic under mismatch mainly through its tail nodes. With the wiring capacitance of the four tails removed from the final extraction, the same 20 samples give −59.8 dB at worst. A tail loaded by wiring passes part of the floor's common mode, and any mismatch between the A and B devices turns it into a difference. The last three steps cut each tail node from about 170 fF to 130 fF. Most of the rest lies inside the tail devices themselves.

## Input capacitance

The input row (at most 50 fF) can't be met. The schematic already gives 67.9 fF at fast_hot, and the extracted block adds about 28 fF to each N gate node, 37 fF to each P gate node and 18 fF to each RF node. Each gate node's wiring appears almost fully at the RF node through the 0.49 pF coupling capacitor. Note that about 7 fF of each RF node is the step from the pins to the side's axis (about 95 µm), which the core's pin pitch requires. Meeting the row needs a change to the input stage itself, for example a smaller coupling capacitor.

## Extraction of mirrored halves

Magic's hierarchical extraction works in 7 µm squares from the cell corner, and it extracted mirrored gates up to 1.4 fF apart. The difference moved with the position of the axis on that grid and with the orientation of the kit cells, and it did not vanish for any placement tried. The script therefore flattens the kit cells into the top cell after writing the GDS, without their own labels (which would otherwise join every device's terminals by name). The flat extraction is symmetric to 0.2 fF and contains about 2 fF more substrate capacitance on each N gate node and 6 fF on each P gate node.

Kit cells are placed upright in both halves, because they are the same upside down.

## Design failures and fixes

- **Resistors not extracted.** Magic writes neither rppd nor rhigh with EXTBlock (111/0) nor rhigh with nSD (7/0), and it reads poly back as a resistor only where those layers are in the same cell. The script adds both layers in each resistor cell, over the poly grown by 0.18 µm, before flattening.
- **TopMetal1 slivers under the rails.** Stacks from the source straps to TopMetal2 put TopVia1 and TopVia2 at the same place. Each rail is a TopMetal1 and a TopMetal2 band, the stacks stop at TopMetal1, and the TopVia2 cuts sit low in the row's channel.
- **Rails too close (TM2.bR).** Neighbouring rows' TopMetal2 rails were 2.6 µm apart over more than 50 µm. Every row with a rail is now followed by a 5 µm gap.
- **Gate resistor left open.** The metal2 riser of a west gate resistor ran from the track only to the head's edge when the track lay above the head, so LVS found the gate nets split. The riser now spans both.
- **xn joined to nbias.** The metal4 wire from the xn spine to its output capacitor crossed a via stack on the nbias spine. The output nets now reach their capacitors on TopMetal1, over the other spines, and their spines start 3.5 µm east of the side rows to clear the rails (TM1.b).
- **MIN too narrow.** A 0.5 µm finger leaves no room for Metal2 between its gate pads (M2.b, M2.d). MIN is generated without the kit's diffusion vias, and its diffusions run out on metal1 and climb 0.9 µm clear of the device.
- **MPOFF and the 1 µm devices.** A single 1 µm finger is too short for stacked straps between its gate pads (M2.b), so its straps sit side by side, each over its own diffusion.
- **Substrate ties.** The tie above each NMOS row was 0.18 µm from the upper gate bar (M1.b). It now sits 0.58 µm above it.
- **MRN and MRP.** On their narrow fingers the kit's diffusion Metal2 was too short for the strap vias (V2.c1), and the lone upper gate pad was under the Metal2 area rule (M2.d). Both are covered with Metal2.
- **Supply drop.** With the sides stacked, the lowest PMOS tail drew 1.09 mV from the vdd pin. Both straps are now 20 µm wide, and the worst drop is 0.84 mV.

## Gain at fast_hot on the drawn block

With the mirrored drawing in place, signoff/pocnpath.toml read the row gm_out_gain (difference gain into the LNTA at 400 MHz, at least 0 dB) at −0.23 dB at fast_hot, against 0.49 dB on the schematic. The wiring of the gate nodes takes part of the signal from the coupling divider, and the output nodes carry more capacitance than the schematic, so the stage lost about 0.7 dB. Both tails were made 10% wider (MNT 248 to 272.8 µm, MPT 210 to 231 µm, the fingers 10% wider in the same rows), which raises gm at an unchanged output network. `signoff run signoff/gm_out.toml` then gave:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| gain_db | 2.71 dB | 5.75 dB | 0.35 dB |
| c_in_ff | 112.2 fF | 87.3 fF | 129.5 fF |
| power_mw | 3.14 mW | 2.87 mW | 3.41 mW |

The floor leak at tt is −69.0 dB with no mismatch. Over the 20 samples every leak lies between −83.0 and −51.3 dB, and mean plus three sigma taken in dB is −42.9 dB, against −47.1 dB before the change. The statistic in dB rises with the spread of the samples, and one sample near a null (−83.0 dB) sets most of that spread. The row stands in signoff/pending with both figures.
