iip3 out-of-band IIP3 at 400 MHz with tones 50 and 100 MHz above the centre
.include parts.spice
.include ../spice/pocnpath.spice

* supplies, bias and enables, shared by both filters
vip vdd 0 {vdd}
vlnta vdd_lnta 0 {vdd}
iib1 0 ibias1 10u
iib2 0 ibias2 10u
ven_bias en_bias 0 {vdd}
ven_lo en_lo 0 {vdd}
xtrim trim0 trim1 trim2 vdd 0 trim_code

* two strong tones, -10 dBm available each, whose third-order product falls on the centre
* They are ramped on over 40 ns. An abrupt start rings in the passband, on the product's own
* bin, and kept the product moving for more than 400 ns. The measurement cancels what is left of
* that ring with three 20 ns windows 20 ns apart, read twice a window apart, so the run ends at
* 240 ns.
bstrong s0 s2 v = 0.2 * (sin(2 * pi * 450e6 * time) + sin(2 * pi * 500e6 * time)) * onset(time / 40e-9)
rsp s0 rf_p 25
rsn s2 rf_n 25

* one small centre tone into a second filter, for the gain that refers the product to the input
vsmall u0 u1 dc 0 sin(0 10m 400e6)
rup u0 sm_p 25
run u1 sm_n 25

* clocks, filters and next stages
xclock clk_p clk_n 0 clock frequency=800e6 high={vdd}
xdut rf_p rf_n clk_p clk_n out_p out_n ibias1 en_bias en_lo trim0 trim1 trim2 vdd 0 pocnpath
xload out_p out_n lnta_p lnta_n trip vdd_lnta 0 lnta_pair
xclock2 clk2_p clk2_n 0 clock frequency=800e6 high={vdd}
xsmall sm_p sm_n clk2_p clk2_n smo_p smo_n ibias2 en_bias en_lo trim0 trim1 trim2 vdd 0 pocnpath
xload2 smo_p smo_n smlnta_p smlnta_n smtrip vdd_lnta 0 lnta_pair

.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(smo_p) v(smo_n)
tran 10p 240n 0 25p
rusage time
let out = v(out_p) - v(out_n)
let small = v(smo_p) - v(smo_n)
linearize out small
wrdata tones.dat out small
.endc
.end
