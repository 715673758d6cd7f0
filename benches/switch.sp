* Bank switch testbench

.param vcm=0.33
.param w_sw=16u l_sw=0.13u ng_sw=4

* put 1 mV across a closed switch at vcm
vgr gr 0 {vdd}
vdr dr 0 {vcm+1m}
vsr sr 0 {vcm}
XMr dr gr sr 0 sg13_lv_nmos w={w_sw} l={l_sw} ng={ng_sw} m=1

* bias a second copy for a constant-current threshold, Vds = 50 mV, source at vcm
vgt gt 0 {vcm}
vdt dt 0 {vcm+50m}
vst st 0 {vcm}
XMt dt gt st 0 sg13_lv_nmos w={w_sw} l={l_sw} ng={ng_sw} m=1

* hold the source of a third copy at vcm and drive its drain
vgc gc 0 {vdd}
vdc dc 0 dc {vcm} ac 1
vsc sc 0 {vcm}
XMc dc gc sc 0 sg13_lv_nmos w={w_sw} l={l_sw} ng={ng_sw} m=1

.control
save vdr#branch vdt#branch vdc#branch gt gr

* measure the on resistance
op
let r_sw_ohm = -1m/i(vdr)
let vdd_v = v(gr)

* sweep the gate to 100 nA x W/L, which is 12.31 uA
dc vgt 0.3 1.2 1m
let id_t = -i(vdt)
meas dc vg_th find v(gt) when id_t=12.31u
let vth_v = vg_th - 0.33
let overdrive_v = op1.vdd_v - 0.33 - vth_v

* take Im(Y)/w at 1 GHz for four switches on a node
ac lin 1 1e9 1e9
let c_rf_ff = -4*imag(i(vdc))/(2*pi*1e9)*1e15

print op1.r_sw_ohm
print dc1.vth_v
print dc1.overdrive_v
print c_rf_ff
.endc
.end
