* npath_core

.subckt npath_core rf_p rf_n rfa_p rfa_n rfb_p rfb_n ph1 ph2 ph3 ph4 cd_trim0 cd_trim1 cd_trim2 vddgm vsense gsense vss

* bank A, centre moved below f_lo
xbanka rf_p rf_n rfa_p rfa_n ai_p ai_n aq_p aq_n ph1 ph2 ph3 ph4 cd_trim0 cd_trim1 cd_trim2 vss npath_bank
xgma_iq ai_p ai_n aq_p aq_n vddgm vss gm_nauta_down
xgma_qi aq_p aq_n ai_n ai_p vddgm vss gm_nauta_down

* bank B, centre moved above f_lo. Its cells have 8% more g than nominal and bank A's 8%
* less, which moves the composite centre up against the downward shift of C_rf.
xbankb rf_p rf_n rfb_p rfb_n bi_p bi_n bq_p bq_n ph1 ph2 ph3 ph4 cd_trim0 cd_trim1 cd_trim2 vss npath_bank
xgmb_iq bi_p bi_n bq_n bq_p vddgm vss gm_nauta_up
xgmb_qi bq_p bq_n bi_p bi_n vddgm vss gm_nauta_up

* Kelvin sense of the cells' rails for the rail regulator, one square of rsil in each line
xrvsense vddgm vsense vss rsil w=1e-6 l=1e-6 m=1 b=0
xrgsense vss gsense vss rsil w=1e-6 l=1e-6 m=1 b=0
.ends
