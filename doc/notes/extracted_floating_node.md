# Singular operating point on the extracted core

Magic's extraction of each rsil isolation resistor leaves one small piece of the device cell (named r_rfa_p/a_n200_n7600# and so on) that carries only coupling capacitors, 0.01 to 0.18 fF to its neighbours, and no DC path. At tt and slow_cold ngspice's gmin stepping found an operating point around it, but at fast_hot every filter deck stopped with "singular matrix" on that node and then "timestep too small" (filter400 and filter1g at fast_hot, trimmed crossing runs at ff with bcs passives and at ss with wcs passives, 2026-12-21). Every configuration now sets `rshunt=1e12` in its spice options, which ties each node to ground through 1 TΩ, and the operating point of the same decks converges at those corners.
