bank_shift held resonance of bank A against g/(4 pi C_d)
.include parts.spice
.include ../spice/npath_core.spice

* supplies and bias shared by every part of the bench
vip vdd 0 {vdd}
iib 0 ibias 10u
ven_bias en_bias 0 {vdd}
xtrim trim0 trim1 trim2 vdd 0 trim_code
xcgm en_bias icgm vdd 0 bias_cgm
xreg icgm ibias en_bias vddgm 0 nbias vddgm vcm vdd 0 rail_reg

* bank A with its two cells, switches held in phase 1
vph1 ph1 0 {vdd}
vph2 ph2 0 0
vph3 ph3 0 0
vph4 ph4 0 0
vsource s_p s_n dc 0 ac 1
rsp s_p rf_p 25
rsn s_n rf_n 25
xrcm_p rf_p vcm 0 rppd w=0.5e-6 l=38.65e-6 m=1 b=0
xrcm_n rf_n vcm 0 rppd w=0.5e-6 l=38.65e-6 m=1 b=0
xbank rf_p rf_n rfa_p rfa_n ai_p ai_n aq_p aq_n ph1 ph2 ph3 ph4 trim0 trim1 trim2 0 npath_bank
xgm_iq ai_p ai_n aq_p aq_n vddgm 0 gm_nauta
xgm_qi aq_p aq_n ai_n ai_p vddgm 0 gm_nauta

* a separate cell for g, inputs about vcm and outputs held at vcm through ammeters
vgin gin_p vcm dc 0
egin gin_n vcm gin_p vcm -1
xgm gin_p gin_n gout_p gout_n vddgm 0 gm_nauta
eocm ocm 0 vcm 0 1
vout_p gout_p ocm dc 0
vout_n gout_n ocm dc 0

* a separate bank for C_d, its RF side grounded and switches off
xcap 0 0 c_rf_p c_rf_n c_p 0 c_q_p c_q_n 0 0 0 0 trim0 trim1 trim2 0 npath_bank
vcap c_drive 0 dc 0 ac 1
ecap c_p c_drive vcm 0 1

.control
* Measure g as in the gm_nauta bench
dc vgin -5m 5m 1m
let vd = 2 * (v(gin_p) - v(vcm))
let inode = (i(vout_p) - i(vout_n)) / 2
let g = 2 * (inode[10] - inode[0]) / (vd[10] - vd[0])
set g = "$&g"

* Measure C_d across the I pair at 1 MHz
ac lin 1 1e6 1e6
let c_d = abs(imag(i(vcap))) / (2 * pi * 1e6)
set c_d = "$&c_d"

* Find the held resonance of bank A
ac lin 600 1e6 10e6
let response = abs(v(rfa_p) - v(rfa_n))
.endc
.include resonance.spice
.control
* Compare with the design equation
let shift = $g / (4 * pi * $c_d)
let g_ms = 1e3 * $g
let c_d_pf = 1e12 * $c_d
let shift_mhz = 1e-6 * shift
let held_mhz = 1e-6 * resonance_hz
let shift_error_pct = 100 * abs(resonance_hz / shift - 1)
echo "g_ms = $&g_ms"
echo "c_d_pf = $&c_d_pf"
echo "shift_mhz = $&shift_mhz"
echo "held_mhz = $&held_mhz"
echo "shift_error_pct = $&shift_error_pct"
.endc
.end
