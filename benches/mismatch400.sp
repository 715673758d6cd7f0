mismatch400 rejection at a 400 MHz centre under mismatch
.include parts.spice
.include ../spice/pocnpath.spice

* supplies, bias and enables
vip vdd 0 {vdd}
vlnta vdd_lnta 0 {vdd}
iib 0 ibias 10u
ven_bias en_bias 0 {vdd}
ven_lo en_lo 0 {vdd}
xtrim trim0 trim1 trim2 vdd 0 trim_code

* centre and +-50 MHz on a 10 MHz grid; the centre tone starts at 250 ns, after the feedthrough window
vtc s0 s1 dc 0 sin(0 10m 400e6 250n 0 0)
vtp s1 s2 dc 0 sin(0 10m 450e6)
vtm s2 s3 dc 0 sin(0 10m 350e6)
rsp s0 rf_p 25
rsn s3 rf_n 25

* clock, filter and next stage
xclock clk_p clk_n 0 clock frequency=800e6 high={vdd}
xdut rf_p rf_n clk_p clk_n out_p out_n ibias en_bias en_lo trim0 trim1 trim2 vdd 0 pocnpath
xload out_p out_n lnta_p lnta_n trip vdd_lnta 0 lnta_pair

.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n)
tran 10p 750n
rusage time
let out = v(out_p) - v(out_n)
linearize out
wrdata tones.dat out
.endc
.end
