* gm_out testbench

.include lnta.spice
.param vcm=0.33

* feed gm_out and the LNTA from separate supplies
vdd vdd 0 {vdd}
vdl vdd_lnta 0 {vdd}

* bias the nbias diode with the bench current
ib 0 nbias 10u
XMb nbias nbias 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* drive the inputs at vcm through 20 ohm, about the RF node's own impedance
va_p sa_p 0 dc {vcm} ac 0.25 0
va_n sa_n 0 dc {vcm} ac 0.25 180
vb_p sb_p 0 dc {vcm} ac 0.25 180
vb_n sb_n 0 dc {vcm} ac 0.25 0
Ra_p sa_p ina_p 20
Ra_n sa_n ina_n 20
Rb_p sb_p inb_p 20
Rb_n sb_n inb_n 20

Xdut ina_p ina_n inb_p inb_n out_p out_n nbias vdd vdd 0 gm_out

* load each output with an LNTA and keep an unloaded copy for the trip point
Xlp out_p lo_p vdd_lnta 0 lnta
Xln out_n lo_n vdd_lnta 0 lnta
Xlr lr lr vdd_lnta 0 lnta

.control
save vdd#branch va_p#branch vdd ina_p ina_n inb_p inb_n out_p out_n lo_p lo_n lr

* take power and LNTA levels at the operating point
op
let power_mw = -i(vdd)*v(vdd)*1e3
let offset_p = v(lo_p) - v(lr)
let offset_n = v(lo_n) - v(lr)
let lnta_offset_v = offset_p
if abs(offset_n) > abs(offset_p)
  let lnta_offset_v = offset_n
end
echo "operating point done"

* drive the difference (ina against inb) and take the gain
ac lin 7 400e6 1000e6
let vin = v(ina_p) - v(inb_p) - v(ina_n) + v(inb_n)
let g_diff = (v(out_p) - v(out_n))/vin
let gain_all = db(g_diff)
let gain_db = gain_all[0]
let gain_1g_db = gain_all[6]
let c_all = -imag(i(va_p)/v(ina_p))/(2*pi*frequency)*1e15
let c_in_ff = c_all[6]
echo "difference drive done"

* drive the same signal on ina and inb, as the floor does
alter @va_p[acmag] = 0.5
alter @va_n[acmag] = 0.5
alter @vb_p[acmag] = 0.5
alter @vb_n[acmag] = 0.5
alter @vb_p[acphase] = 0
alter @vb_n[acphase] = 180
ac lin 7 400e6 1000e6
let vcom = v(ina_p) - v(ina_n)
let g_com = (v(out_p) - v(out_n))/vcom
let leak_all = db(g_com/ac1.g_diff)
let floor_leak_db = leak_all[0]
let floor_leak_1g_db = leak_all[6]
echo "common drive done"

print op1.power_mw
print op1.lnta_offset_v
print ac1.gain_db
print ac1.gain_1g_db
print ac1.c_in_ff
print floor_leak_db
print floor_leak_1g_db
.endc
.end
