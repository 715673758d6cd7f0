model400 whole filter at a 400 MHz centre for the model comparison
.include parts.spice
.include ../spice/pocnpath.spice

* supplies, bias and enables
vip vdd 0 {vdd}
vlnta vdd_lnta 0 {vdd}
iib 0 ibias 10u
ven_bias en_bias 0 {vdd}
ven_lo en_lo 0 {vdd}
xtrim trim0 trim1 trim2 vdd 0 trim_code

* centre and +-50 MHz on a 10 MHz grid, ramped on together over 20 ns
btones s0 s1 v = 10e-3 * (sin(2 * pi * 400e6 * time) + sin(2 * pi * 450e6 * time) + sin(2 * pi * 350e6 * time)) * onset(time / 20e-9)
rsp s0 rf_p 25
rsn s1 rf_n 25

* clock, filter and next stage
xclock clk_p clk_n 0 clock frequency=800e6 high={vdd}
xdut rf_p rf_n clk_p clk_n out_p out_n ibias en_bias en_lo trim0 trim1 trim2 vdd 0 pocnpath
xload out_p out_n lnta_p lnta_n trip vdd_lnta 0 lnta_pair

* the filter benches' step control
.option reltol=2e-3 trtol=10

.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n)
tran 10p 340n 0 25p
rusage time
let out = v(out_p) - v(out_n)
linearize out
wrdata tones.dat out
.endc
.end
