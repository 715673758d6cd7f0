noise estimate with the switches held in phase 1
.include parts.spice
.include ../spice/npath_core.spice

* supplies, bias and the phases held
vip vdd 0 {vdd}
vlnta vdd_lnta 0 {vdd}
iib 0 ibias 10u
ven_bias en_bias 0 {vdd}
xtrim trim0 trim1 trim2 vdd 0 trim_code
vph1 ph1 0 {vdd}
vph2 ph2 0 0
vph3 ph3 0 0
vph4 ph4 0 0

* floating differential source, 2 x 25 ohm
vsource s_p s_n dc 0 ac 1
rsp s_p rf_p 25
rsn s_n rf_n 25

* core, output stage, bias and port common mode as in pocnpath
xcore rf_p rf_n rfa_p rfa_n rfb_p rfb_n ph1 ph2 ph3 ph4 trim0 trim1 trim2 vddgm vsense gsense 0 npath_core
xout rfa_p rfa_n rfb_p rfb_n out_p out_n nbias en_bias vdd 0 gm_out
xcgm en_bias icgm vdd 0 bias_cgm
xreg icgm ibias en_bias vsense gsense nbias vddgm vcm vdd 0 rail_reg
xrcm_p rf_p vcm 0 rppd w=0.5e-6 l=38.65e-6 m=1 b=0
xrcm_n rf_n vcm 0 rppd w=0.5e-6 l=38.65e-6 m=1 b=0
xload out_p out_n lnta_p lnta_n trip vdd_lnta 0 lnta_pair

.control
* Find the held resonance of bank A, which sits at its shift
ac lin 400 0.5e6 20e6
let response = abs(v(rfa_p) - v(rfa_n))
.endc
.include resonance.spice
.control
* Take the shape factor from the I pair's held band-pass, whose Q is g R = delta / 2
let held_i = abs(v(xcore.ai_p) - v(xcore.ai_n))
meas ac held_peak max held_i
let half_power = held_peak / sqrt(2)
meas ac f_low when held_i = $&half_power rise = 1
meas ac f_high when held_i = $&half_power fall = last
let delta = 2 * sqrt(f_low * f_high) / (f_high - f_low)
set delta = "$&delta"
let f_end = $resonance_hz * 1.0001
set f_stop = "$&f_end"
echo "held resonance of bank A at $resonance_hz Hz, delta = $delta"

* Refer each bank's noise to the source at that frequency
noise v(rfa_p, rfa_n) vsource lin 2 $resonance_hz $f_stop
setplot noise1
let s_a = inoise_spectrum[0] ^ 2
set s_a = "$&s_a"
noise v(rfb_p, rfb_n) vsource lin 2 $resonance_hz $f_stop
setplot noise3
let s_b = inoise_spectrum[0] ^ 2
set s_b = "$&s_b"

* Combine the excess noise of both banks through the averaged gain ratio of the
* difference, (1 + delta^2) / (4 delta^2), with the source at its own temperature
let s_source = 4 * 1.380649e-23 * (@rsp[temp] + 273.15) * 50
let ratio = (1 + $delta ^ 2) / (4 * $delta ^ 2)
let s_input = s_source + (($s_a - s_source) + ($s_b - s_source)) * ratio
let nf_db = 10 * log10(s_input / s_source)
let bank_nf_db = 10 * log10($s_a / s_source)
echo "note: nf_db is an estimate from .noise with the switches held in phase 1, folding ignored"
echo "delta = $delta"
echo "bank_nf_db = $&bank_nf_db"
echo "nf_db = $&nf_db"
.endc
.end
