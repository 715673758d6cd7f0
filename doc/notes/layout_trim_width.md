# Trim switches drawn four times too narrow

In the first drawn core the trim switches came out with 1 µm and 2 µm fingers, their Metal3 straps were too thin to hold a via, and LVS counted 96 switch devices against 64. The size table of the layout script held the finger width, while the device procedure takes the total width and the finger count, as the schematic does.

The table now lists the schematic's sizes (4 µm with 2 fingers, 8 µm with 2, 16 µm with 4), and LVS matches.
