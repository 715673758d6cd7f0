rail_reg loop gain bench
.include ../build/xschem/gm_nauta.spice

* Bias the regulator from the real bias
vsup vdd 0 {vdd}
ven en_bias 0 {vdd}
ibias 0 ibias 10u
xrail ibias en_bias vsense gcells nbias vddgm vcm vdd 0 bias_rail

* Reach the cells through a supply route in each rail, sensed at the cells. 0.25 ohm a leg
* drops 0.9 mV at 1.8 mA, the route budget. The sweep below takes it to zero and to four times.
.param rroute=0.25
vload vddgm vroute dc 0
rroute vroute vcells {rroute}
rground gcells 0 {rroute}

* Break the loop at the sense input, plus side towards the amplifier
vinj vsense vcells dc 0 ac 0
iinj 0 vsense dc 0 ac 0

* Load the rail with four cells, inputs at vcm and outputs shorted in pairs
xgm1 vcm vcm out1 out1 vcells gcells gm_nauta
xgm2 vcm vcm out2 out2 vcells gcells gm_nauta
xgm3 vcm vcm out3 out3 vcells gcells gm_nauta
xgm4 vcm vcm out4 out4 vcells gcells gm_nauta

.control
save vddgm vsense vcells gcells vcm i(vinj) i(vload)

* Find the operating point
op
let rail = v(vcells) - v(gcells)
let trip = v(vcm) - v(gcells)
let load = i(vload)
echo "operating point: vddgm at the cells $&rail V, cell current $&load A"

* Inject a voltage
alter vinj acmag = 1
ac dec 20 1k 10g
let vv = v(vsense)
let iv = i(vinj)
echo "voltage injection done"

* Inject a current
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1k 10g
let vi = v(vsense)
let ii = i(vinj)
echo "current injection done"

* Combine both runs into the return ratio (Tian), positive at DC
let q = 2 * (ac1.iv * vi - ac1.vv * ii) + ac1.vv + ii
let t = q / (1 - q)
let tmag = mag(t)
let tphase = 180 / pi * cph(t)
let tdc_db = db(t[0])
meas ac ugf_hz when tmag=1 fall=1
meas ac phase_at_ugf find tphase at=ugf_hz
let phase_margin_deg = 180 + phase_at_ugf
let ugf_mhz = ugf_hz / 1e6

* Repeat the operating point with almost no route and with four times the route
alter iinj acmag = 0
alter rroute = 1m
alter rground = 1m
op
let rail_zero = v(vcells) - v(gcells)
let trip_zero = v(vcm) - v(gcells)
let load_zero = i(vload)
alter rroute = 1
alter rground = 1
op
let rail_four = v(vcells) - v(gcells)
let trip_four = v(vcm) - v(gcells)
let load_four = i(vload)
echo "route sweep done: $&op2.rail_zero V with none, $&rail_four V with four times"

* Take the largest move of the rail, the trip point and the cell current from no route
let rail_moves = 1e3 * abs(vector(2) * 0 + (op1.rail - op2.rail_zero) * (1 - vector(2)) + (rail_four - op2.rail_zero) * vector(2))
let rail_move_mv = maximum(rail_moves)
let trip_moves = 1e3 * abs((op1.trip - op2.trip_zero) * (1 - vector(2)) + (trip_four - op2.trip_zero) * vector(2))
let trip_move_mv = maximum(trip_moves)
let load_moves = 100 * abs((op1.load / op2.load_zero - 1) * (1 - vector(2)) + (load_four / op2.load_zero - 1) * vector(2))
let load_move_pct = maximum(load_moves)

* Print the figures
echo "loop_gain_dc_db = $&ac2.tdc_db"
echo "phase_margin_deg = $&ac2.phase_margin_deg"
echo "ugf_mhz = $&ac2.ugf_mhz"
echo "rail_v = $&op1.rail"
echo "rail_move_mv = $&rail_move_mv"
echo "trip_move_mv = $&trip_move_mv"
echo "load_move_pct = $&load_move_pct"
.endc
.end
