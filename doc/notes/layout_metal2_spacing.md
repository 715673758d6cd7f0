# Metal2 spacing at the gate bars of the drawn core

The kit's DRC deck found three kinds of error in the first drawn core:
- Metal2 spacing (M2.b) of 0.105 µm between a diffusion's Metal2 and the gate bar. The kit's MOS generator runs the diffusion Metal2 almost to the end of a 2 µm or 8 µm finger while its gate bar stays where it is. The generator is now called with via coverage of 80% (viasrc and viadrn), which shortens the diffusion Metal2, and the drain and source straps stay inside that length.
- Metal2 notches of 0.045 µm where a gate riser ended next to the generator's gate pads, which stick out of the gate bar by 0.045 µm. Every gate riser now covers the first gate pad of its device whole.
- Metal3 slivers (M3.a) where a via stack on the source strap of a trim switch was taller than the strap. The strap carries its own Via3 and Via4 now.

The core then showed zero errors in the kit's KLayout deck.
