filter400 whole filter at a 400 MHz centre, and bank A alone
.include parts.spice
.include ../spice/pocnpath.spice
.include ../spice/npath_core_wires.spice
.include single_bank.spice

* supplies, bias and enables
vip vdd 0 {vdd}
vlnta vdd_lnta 0 {vdd}
iib 0 ibias 10u
iib_ref 0 ibias_ref 10u
ven_bias en_bias 0 {vdd}
ven_lo en_lo 0 {vdd}
xtrim trim0 trim1 trim2 vdd 0 trim_code

* source, clock, filter and next stage
xsource rf_p rf_n tones_grid5 centre=400e6 emf=10e-3
xclock clk_p clk_n 0 clock frequency=800e6 high={vdd}
xdut rf_p rf_n clk_p clk_n out_p out_n ibias en_bias en_lo trim0 trim1 trim2 vdd 0 pocnpath
xload out_p out_n lnta_p lnta_n trip vdd_lnta 0 lnta_pair

* single-bank reference with its own source, clock and next stage
xsource_ref ref_p ref_n tones_grid5 centre=400e6 emf=10e-3
xclock_ref rclk_p rclk_n 0 clock frequency=800e6 high={vdd}
xref ref_p ref_n rclk_p rclk_n rout_p rout_n ibias_ref en_bias en_lo trim0 trim1 trim2 vdd 0 single_bank
xload_ref rout_p rout_n rlnta_p rlnta_n rtrip vdd_lnta 0 lnta_pair

* Loosen the step control to save CPU, within 0.1 dB of the project's settings
.option reltol=2e-3 trtol=10

* The run ends while the in-band tones still ring. The measurement fits that ring and carries
* it to the end, so it needs 400 ns where reading settled windows needed 640 ns at slow_cold.

.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(rout_p) v(rout_n) v(lnta_p) v(lnta_n) v(trip) v(xdut.rfa_p) v(xdut.rfa_n) v(xdut.rfb_p) v(xdut.rfb_n)
tran 10p 400n 0 25p
rusage time
let out = v(out_p) - v(out_n)
let ref = v(rout_p) - v(rout_n)
let rfa = v(xdut.rfa_p) - v(xdut.rfa_n)
let rfb = v(xdut.rfb_p) - v(xdut.rfb_n)
let lnta_p = v(lnta_p)
let lnta_n = v(lnta_n)
let trip = v(trip)
linearize out ref lnta_p lnta_n trip rfa rfb
wrdata tones.dat out ref lnta_p lnta_n trip rfa rfb
.endc
.end
