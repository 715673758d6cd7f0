* Phase generator
.subckt lo_gen clk_p clk_n en_lo ph1 ph2 ph3 ph4 vdd vss
* Divide the clock into quadrature
xdiv clk_p clk_n i ib q qb vdd vss lo_div2

* Decode one phase per quadrant
xph1 i q en_lo ph1 vdd vss lo_phase
xph2 q ib en_lo ph2 vdd vss lo_phase
xph3 ib qb en_lo ph3 vdd vss lo_phase
xph4 qb i en_lo ph4 vdd vss lo_phase
.ends
