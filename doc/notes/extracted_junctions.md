# Junction area of the merged extraction

The project's extraction merges the parallel fingers of each device into one instance with a multiplier (`ext2spice merge aggressive`), which keeps the core's simulation cheap. Magic then writes the whole diffusion of a node onto one of the devices on it and zero onto the others. For rfa_p that was as = 8.44 pm² and ps = 70.3 µm on one switch with M = 4, and as = ad = 0 on the other three. Two things went wrong in the kit's model:
- The multiplier counts the given area again, so the node carried four times its diffusion.
- The model computes its own areas from w and ng whenever as is zero, so the three other switches each added the junctions of a single 4 µm finger on both nodes.

A small AC test of the model at tt (drain at 0.3 V, gate and source grounded, 1 GHz) gave 46 fF for the first switch as extracted, 15 fF for each of the others and 18.6 fF for the first switch with its areas divided by the multiplier, against 9.8 fF with no junction at all. Each RF node therefore carried about 43 fF that the layout does not have, on top of roughly 160 fF of real C_rf, and with it a larger parasitic shift at 1 GHz.

layout/junctions.py now rewrites the extraction after Magic. It divides every MOS device's ad, as, pd and ps by its multiplier, and gives a device whose as is zero a token area of 1e-24 m², so that the model takes the extracted values instead of its own. signoff's LVS and pex checks of the core pass on the rewritten netlist (`signoff run signoff/npath_core.toml --only drc,lvs,pex`, commit edfef7a).
