* pocnpath
.include lo_gen.spice
.include npath_core.spice
.include bias_rail.spice

.subckt pocnpath rf_p rf_n clk_p clk_n out_p out_n ibias en_bias en_lo cd_trim0 cd_trim1 cd_trim2 vdd vss

* phases for both banks
xlo clk_p clk_n en_lo ph1 ph2 ph3 ph4 vdd vss lo_gen

* banks, trim and shift transconductors
xcore rf_p rf_n rfa_p rfa_n rfb_p rfb_n ph1 ph2 ph3 ph4 cd_trim0 cd_trim1 cd_trim2 vddgm vsense gsense vss npath_core

* subtracting output stage
xout rfa_p rfa_n rfb_p rfb_n out_p out_n nbias en_bias vdd vss gm_out

* bias and transconductor rail, sensed at the cells
xbias ibias en_bias vsense gsense nbias vddgm vcm vdd vss bias_rail

* port common mode, 20 kOhm to vcm
xrcm_p rf_p vcm vss rppd w=0.5e-6 l=38.65e-6 m=1 b=0
xrcm_n rf_n vcm vss rppd w=0.5e-6 l=38.65e-6 m=1 b=0
.ends
