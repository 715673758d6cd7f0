model_blocks block runs that set the filter model's parameters
.include parts.spice

* supplies, bias and the rail that sets vcm and vddgm
vip vdd 0 {vdd}
vlnta vdd_lnta 0 {vdd}
iib 0 ibias 10u
ven_bias en_bias 0 {vdd}
xtrim trim0 trim1 trim2 vdd 0 trim_code
xcgm en_bias icgm vdd 0 bias_cgm
xreg icgm ibias en_bias vsense gsense nbias vddgm vcm vdd 0 rail_reg
ecm cm 0 vcm 0 1

* Each bank's baseband sits at the level of its own pair of shift cells, and bank A's cells are
* weaker than bank B's, so the two banks' switches differ in resistance. Each bank's cells form a
* gyrator whose four baseband nodes reach the bank's RF node through a quarter-width switch held
* on, the average of a switch that conducts for a quarter of the period. The RF nodes meet at
* the port through R_iso, and the port takes vcm through its 20 kohm.
vrg rg 0 {vdd}
xlva_iq la_ip la_in la_qp la_qn vddgm 0 gm_nauta_down
xlva_qi la_qp la_qn la_in la_ip vddgm 0 gm_nauta_down
xlvb_iq lb_ip lb_in lb_qn lb_qp vddgm 0 gm_nauta_up
xlvb_qi lb_qp lb_qn lb_ip lb_in vddgm 0 gm_nauta_up
XMla1 la_rf rg la_ip 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMla2 la_rf rg la_in 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMla3 la_rf rg la_qp 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMla4 la_rf rg la_qn 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMlb1 lb_rf rg lb_ip 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMlb2 lb_rf rg lb_in 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMlb3 lb_rf rg lb_qp 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMlb4 lb_rf rg lb_qn 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XRla la_rf lport 0 rsil w=2e-6 l=76e-6 m=1 b=0
XRlb lb_rf lport 0 rsil w=2e-6 l=76e-6 m=1 b=0
XRlport lport vcm 0 rppd w=0.5e-6 l=38.65e-6 m=1 b=0

* one bank switch as drawn at each bank's level, midway between its baseband and RF node, 1 mV across
bla levela 0 v = (v(la_ip) + v(la_rf)) / 2
blb levelb 0 v = (v(lb_ip) + v(lb_rf)) / 2
vrda rda levela dc 1m
XMswa rda rg levela 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1
vrdb rdb levelb dc 1m
XMswb rdb rg levelb 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1

* g of bank A's and bank B's shift cells, inputs about vcm, outputs held at vcm
vgin gin_p cm dc 0
egin gin_n cm gin_p cm -1
xgma gin_p gin_n gao_p gao_n vddgm 0 gm_nauta_down
xgmb gin_p gin_n gbo_p gbo_n vddgm 0 gm_nauta_up
vgao_p gao_p cm dc 0
vgao_n gao_n cm dc 0
vgbo_p gbo_p cm dc 0
vgbo_n gbo_n cm dc 0

* C_d across one I pair at the nominal code, switches off
xcap 0 0 cd_rf_p cd_rf_n cd_p cd_n cd_q_p cd_q_n 0 0 0 0 trim0 trim1 trim2 0 npath_bank
vcd cd_drive 0 dc 0 ac 1
ecd_p cd_p cd_drive cm 0 1
ecd_n cd_n 0 cm 0 1

* the core in phase 1 with gm_out on its RF nodes. Bank A's RF nodes are driven differentially,
* because a single-ended drive would add the baseband nodes' ground capacitance through the on switches.
vph1 ph1 0 {vdd}
vph2 ph2 0 0
vph3 ph3 0 0
vph4 ph4 0 0
vrf_p rf_p cm dc 0
vrf_n rf_n cm dc 0
vrfa_p rfa_p cm dc 0 ac 0.5
vrfa_n rfa_n cm dc 0 ac -0.5
vrfb_p rfb_p cm dc 0
vrfb_n rfb_n cm dc 0
xcore rf_p rf_n rfa_p rfa_n rfb_p rfb_n ph1 ph2 ph3 ph4 trim0 trim1 trim2 vddgm vsense gsense 0 npath_core
xout rfa_p rfa_n rfb_p rfb_n out_p out_n nbias en_bias vdd 0 gm_out
xload out_p out_n lnta_p lnta_n trip vdd_lnta 0 lnta_pair

* gm_out's difference gain into the next stage, A against B
vga_p ga_p cm dc 0 ac 0.25
vga_n ga_n cm dc 0 ac -0.25
vgb_p gb_p cm dc 0 ac -0.25
vgb_n gb_n cm dc 0 ac 0.25
xgain ga_p ga_n gb_p gb_n go_p go_n nbias en_bias vdd 0 gm_out
xgload go_p go_n gl_p gl_n gtrip vdd_lnta 0 lnta_pair

* one R_iso as drawn, 1 mV across it
vid id cm dc 1m
XRiso id cm 0 rsil w=2e-6 l=76e-6 m=1 b=0

.control
save all

* R_sw of each bank and R_iso at the operating point
op
let r_sw = -1m / i(vrda)
let r_sw_b = -1m / i(vrdb)
let r_iso = -1m / i(vid)
let vcm_op = v(vcm)
set r_sw = "$&r_sw"
set r_sw_b = "$&r_sw_b"
set r_iso = "$&r_iso"
set vcm_op = "$&vcm_op"

* g from a +-5 mV sweep, as in the gm_nauta bench
dc vgin -5m 5m 1m
let vd = 2 * (v(gin_p) - v(cm))
let ia = (i(vgao_p) - i(vgao_n)) / 2
let ib = (i(vgbo_p) - i(vgbo_n)) / 2
let g_a = abs(2 * (ia[10] - ia[0]) / (vd[10] - vd[0]))
let g_b = abs(2 * (ib[10] - ib[0]) / (vd[10] - vd[0]))
set g_a = "$&g_a"
set g_b = "$&g_b"

* C_d at 1 MHz, C_rf and gm_out's gain at the centre
ac lin 1 1e6 1e6
let c_d = abs(imag(i(vcd))) / (2 * pi * 1e6)
set c_d = "$&c_d"
ac lin 1 400e6 400e6
* Take out the on switch into the baseband's virtual ground, which the model holds itself
let omega = 2 * pi * 400e6
let y_rf = -imag(i(vrfa_p)) / 0.5
let x_bb = 1 / (omega * 2 * $c_d)
let y_path = x_bb / ($r_sw^2 + x_bb^2)
let c_rf = (y_rf - y_path) / omega
let gain_out = abs(v(go_p) - v(go_n))
set c_rf = "$&c_rf"
set gain_out = "$&gain_out"

echo "r_sw_ohm = $r_sw"
echo "r_sw_b_ohm = $r_sw_b"
echo "r_iso_ohm = $r_iso"
echo "vcm_v = $vcm_op"
echo "g_a_s = $g_a"
echo "g_b_s = $g_b"
echo "c_d_f = $c_d"
echo "c_rf_f = $c_rf"
echo "gain_out = $gain_out"
.endc
.end
