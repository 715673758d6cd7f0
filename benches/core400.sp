core400 drawn core alone at a 400 MHz centre, nominal trim code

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

* four 25% phases, 30 ps edges and 30 ps gaps, 20 ohm drivers
vph1 s1 0 pulse(0 {vdd} 0 30p 30p 535p 2.5n)
vph2 s2 0 pulse(0 {vdd} 625p 30p 30p 535p 2.5n)
vph3 s3 0 pulse(0 {vdd} 1.25n 30p 30p 535p 2.5n)
vph4 s4 0 pulse(0 {vdd} 1.875n 30p 30p 535p 2.5n)
rph1 s1 ph1 20
rph2 s2 ph2 20
rph3 s3 ph3 20
rph4 s4 ph4 20

* port common mode through 20 kohm of rppd
xrcp rf_p vcm 0 rppd w=1e-6 l=76e-6 m=1 b=0
xrcn rf_n vcm 0 rppd w=1e-6 l=76e-6 m=1 b=0

* floating source, 2 x 25 ohm: centre and +-50 MHz, 10 mV each, ramped on over 30 ns
btones t_p t_n v = 0.5 * (1 - cos(3.14159265 * min(time / 30n, 1))) * 10m *
+ (sin(6.28318531 * 400e6 * time) + sin(6.28318531 * 450e6 * time) + sin(6.28318531 * 350e6 * time))
rsp t_p rf_p 25
rsn t_n rf_n 25

xdut rf_p rf_n rfa_p rfa_n rfb_p rfb_n ph1 ph2 ph3 ph4 cd_trim0 cd_trim1 cd_trim2 vddgm vsense gsense 0 npath_core

* Loosen the step control to save CPU, as in the filter benches
.option reltol=2e-3 trtol=10

.control
set wr_singlescale
set wr_vecnames
save v(rfa_p) v(rfa_n) v(rfb_p) v(rfb_n)
tran 10p 460n 0 25p
rusage time
let rfa = v(rfa_p) - v(rfa_n)
let rfb = v(rfb_p) - v(rfb_n)
linearize rfa rfb
wrdata tones.dat rfa rfb
.endc
.end
