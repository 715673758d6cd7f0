# Unequal A and B routes in the first placement

The first placement grouped the switches by phase as A+, B+, B−, A− in the order ph1 to ph4, put the isolation resistors in the gaps at 5.5, 6.5, 8.5 and 9.5 switch pitches for A+, A−, B−, B+, and repeated one column geometry across the C_d array. Worst-path squares of the RF routes then differed by up to 17% between the banks, and those of the switch-to-C_d routes by up to 2.4%, against 1% in the design review's rule.

Three changes made the routes equal. The phase groups run ph1, ph2, ph4, ph3, so the two switches of every baseband node sit symmetric about the centre line. Each isolation resistor sits in the gap that is 6.5 pitches from the farthest switch of its node. The right half of the array mirrors the left half, and the main tracks of a channel run A+, B+, B−, A−, so the one-pitch offset of bank B's switches and the offset of its tracks cancel. The RF routes are now equal, and the switch-to-C_d routes differ by at most 0.36%.

The same channel order left bank B's p and n tracks side by side in every column and bank A's two tracks apart, so the extracted baseband nodes of bank B carried up to 230 fF more than those of bank A (0.3% of C_d, most of the floor-cancellation budget). The outer columns now keep that order and the inner columns take B+, A+, A−, B−, so both banks see the same coupling over a pair's four columns. The largest A/B difference fell to 41 fF, and the worst-path squares did not change, because they run to the outer columns.
