* Single-bank reference

* Bank A with its shift off, through the same output stage, with bias and phases of its own.
* The deck includes pocnpath.spice first, which brings lo_gen, and the wire estimate of a schematic bank.
* The reference bank stays a schematic, because the drawn core holds both banks on one port.
* Its two gm_nauta_down cells, as in bank A, stay powered with their inputs at vcm, so the capacitors see the same
* loads and common mode as in the filter while no current crosses between I and Q.
.subckt single_bank rf_p rf_n clk_p clk_n out_p out_n ibias en_bias en_lo cd_trim0 cd_trim1 cd_trim2 vdd vss
xlo clk_p clk_n en_lo ph1 ph2 ph3 ph4 vdd vss lo_gen
xbank rf_p rf_n rfa_p rfa_n ai_p ai_n aq_p aq_n ph1 ph2 ph3 ph4 cd_trim0 cd_trim1 cd_trim2 vss npath_bank
xgm_iq vcm vcm aq_p aq_n vddgm vss gm_nauta_down
xgm_qi vcm vcm ai_n ai_p vddgm vss gm_nauta_down
xwires ph1 ph2 ph3 ph4 rfa_p rfa_n vcm vcm vddgm vss npath_core_wires

* B inputs held at their bias
xout rfa_p rfa_n vcm vcm out_p out_n nbias en_bias vdd vss gm_out
xbias ibias en_bias vddgm vss nbias vddgm vcm vdd vss bias_rail
xrcm_p rf_p vcm vss rppd w=0.5e-6 l=38.65e-6 m=1 b=0
xrcm_n rf_n vcm vss rppd w=0.5e-6 l=38.65e-6 m=1 b=0
.ends
