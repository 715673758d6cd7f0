# Random phase boundaries in the model

The first model runs with square phases (T_EDGE = 0) failed the settling check on a 5 MHz grid. The ±50 MHz bins wandered by up to 30% from one grid period to the next and never settled, while the centre tone was steady.

The model took the LO position from the simulation time as a real number, and a step that fell on a quarter boundary landed on either side of it after rounding. The boundary step was then given to one phase or the next at random, which is jitter on the switching and spreads spurs over every bin. With ramped edges the conductance is near zero at the boundary, so the tt runs hid it.

The model now snaps a position within 10⁻⁶ of a quarter onto the boundary, so a boundary step always belongs to the phase that starts there. The same run then settles to 0.01% by 700 ns.
