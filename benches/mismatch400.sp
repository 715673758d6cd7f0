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

* centre and +-50 MHz on a 25 MHz grid, each ramped on over 20 ns
* The centre tone starts at 160 ns, after the windows that read the f_lo feedthrough, the port's
* LO leakage and the far tones. The measurement finds that start in the drive it saves, and it
* cancels the in-band ring in both readings, so neither waits for the ring to die out. Each
* reading sums three 40 ns windows 20 ns apart and is repeated 20 ns earlier, so it needs 100 ns:
* 60 to 160 ns before the centre tone, and 220 to 320 ns after it. The centre windows begin 40 ns
* after its ramp ends, because at 20 ns the centre response still moved by up to 0.9% between
* the two readings. With the drawn blocks a start at 120 ns left the -50 MHz tone of one sample
* in 20 unsettled (design note on the mismatch400 feedthrough window).
bfar s0 s1 v = 10e-3 * (sin(2 * pi * 450e6 * time) + sin(2 * pi * 350e6 * time)) * onset(time / 20e-9)
bcentre s1 s2 v = 10e-3 * sin(2 * pi * 400e6 * time) * onset((time - 160e-9) / 20e-9)
rsp s0 rf_p 25
rsn s2 rf_n 25

* clock, filter and next stage
xclock clk_p clk_n 0 clock frequency=800e6 high={vdd}
xdut rf_p rf_n clk_p clk_n out_p out_n ibias en_bias en_lo trim0 trim1 trim2 vdd 0 pocnpath
xload out_p out_n lnta_p lnta_n trip vdd_lnta 0 lnta_pair

* The configuration's reltol and ngspice's default trtol. The filter benches' looser 2e-3 and 10
* left the far tones of sample 4 moving by 2.1 to 2.5% between their readings on the drawn
* blocks, so the measurement refused it (design note on the mismatch400 feedthrough window).
.option reltol=1e-3 trtol=7

.control
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(rf_p) v(rf_n) v(s1) v(s2)
tran 10p 320n 0 25p
rusage time
let out = v(out_p) - v(out_n)
let rf = v(rf_p) - v(rf_n)
let drive = v(s1) - v(s2)
linearize out rf drive
wrdata tones.dat out rf drive
.endc
.end
