core_floor floors of the two banks of the drawn core, each phase held in turn

.include ../build/xschem/bias_cgm.spice
.include ../build/xschem/rail_reg.spice

* transconductor rail and common mode from the IP's own bias, on the schematic
vsup vdd 0 {vdd}
ven en_bias 0 {vdd}
iib 0 ibias 10u
xcgm en_bias icgm vdd 0 bias_cgm
xreg icgm ibias en_bias vsense gsense nbias vddgm vcm vdd 0 rail_reg

* trim code 011
vtrim0 cd_trim0 0 {vdd}
vtrim1 cd_trim1 0 {vdd}
vtrim2 cd_trim2 0 0

* one phase held on at a time
vph1 ph1 0 {vdd}
vph2 ph2 0 0
vph3 ph3 0 0
vph4 ph4 0 0

* port common mode through 20 kohm of rppd, and a floating 2 x 25 ohm source
xrcp rf_p vcm 0 rppd w=1e-6 l=76e-6 m=1 b=0
xrcn rf_n vcm 0 rppd w=1e-6 l=76e-6 m=1 b=0
vsource s_p s_n dc 0 ac 1
rsp s_p rf_p 25
rsn s_n rf_n 25

xdut rf_p rf_n rfa_p rfa_n rfb_p rfb_n ph1 ph2 ph3 ph4 cd_trim0 cd_trim1 cd_trim2 vddgm vsense gsense 0 npath_core

.control
* At 50 MHz C_d is a short, so each bank's RF node holds its floor, R_sw and the route to C_d
* against R_iso; the difference of the two banks is the floor that the subtraction leaves.
op
let supply = v(vdd)
set supply = "$&supply"

* phase 1 held
alter vph1 dc = $supply
alter vph2 dc = 0
alter vph3 dc = 0
alter vph4 dc = 0
ac lin 1 50e6 50e6
let bank_a = v(rfa_p) - v(rfa_n)
let bank_b = v(rfb_p) - v(rfb_n)
let leak = db((bank_a - bank_b) / 0.5)
let floor_a = db(bank_a / 0.5)
echo "phase 1: floor of bank A $&floor_a dB, leak $&leak dB re the available input"

* phase 2 held
alter vph1 dc = 0
alter vph2 dc = $supply
alter vph3 dc = 0
alter vph4 dc = 0
ac lin 1 50e6 50e6
let bank_a = v(rfa_p) - v(rfa_n)
let bank_b = v(rfb_p) - v(rfb_n)
let leak = db((bank_a - bank_b) / 0.5)
let floor_a = db(bank_a / 0.5)
echo "phase 2: floor of bank A $&floor_a dB, leak $&leak dB re the available input"

* phase 3 held
alter vph1 dc = 0
alter vph2 dc = 0
alter vph3 dc = $supply
alter vph4 dc = 0
ac lin 1 50e6 50e6
let bank_a = v(rfa_p) - v(rfa_n)
let bank_b = v(rfb_p) - v(rfb_n)
let leak = db((bank_a - bank_b) / 0.5)
let floor_a = db(bank_a / 0.5)
echo "phase 3: floor of bank A $&floor_a dB, leak $&leak dB re the available input"

* phase 4 held
alter vph1 dc = 0
alter vph2 dc = 0
alter vph3 dc = 0
alter vph4 dc = $supply
ac lin 1 50e6 50e6
let bank_a = v(rfa_p) - v(rfa_n)
let bank_b = v(rfb_p) - v(rfb_n)
let leak = db((bank_a - bank_b) / 0.5)
let floor_a = db(bank_a / 0.5)
echo "phase 4: floor of bank A $&floor_a dB, leak $&leak dB re the available input"

* worst leak over the four phases
let worst = ac1.leak
if ac2.leak > worst
  let worst = ac2.leak
end
if ac3.leak > worst
  let worst = ac3.leak
end
if ac4.leak > worst
  let worst = ac4.leak
end
let floor = ac1.floor_a
echo "floor_db = $&floor"
echo "floor_leak_db = $&worst"
.endc
.end
