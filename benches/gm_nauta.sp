gm_nauta block bench

* Bias the cells from the real bias and rail
vsup vdd 0 {vdd}
ven en_bias 0 {vdd}
ibias 0 ibias 10u
xbias en_bias icgm vdd 0 bias_cgm
xrail icgm ibias en_bias vddgm 0 nbias vddgm vcm vdd 0 rail_reg

* Drive the cell under test differentially about vcm
vinp inp vcm dc 0
einn inn vcm inp vcm -1
xdut inp inn outp outn vddgm 0 gm_nauta

* Hold its outputs at vcm through ammeters
eocm ocm 0 vcm 0 1
voutp outp ocp dc 0
voutn outn ocn dc 0
vop ocp ocm dc 0
eon ocn ocm ocp ocm -1

* Load the rail with the other three cells
xload1 vcm vcm out1 out1 vddgm 0 gm_nauta
xload2 vcm vcm out2 out2 vddgm 0 gm_nauta
xload3 vcm vcm out3 out3 vddgm 0 gm_nauta

* Replicate one side of the bank for R_th, R_iso and a switch that is on
* Both ends sit on the buffered vcm, so the sweep does not disturb the rail.
vrth rth_a ocm dc 0
xriso rth_a rth_b 0 rsil w=2u l=76u m=1 b=0
xswitch rth_b vdd rth_c 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1
vrth_meter rth_c ocm dc 0

.control
save vcm vddgm inp ocp ocm rth_a i(voutp) i(voutn) i(vrth_meter)

* Find the operating point
op
let vcm_op = v(vcm)
let vddgm_op = v(vddgm)
echo "operating point: vcm $&vcm_op V, vddgm $&vddgm_op V"

* Sweep the input with the outputs held
* A differential input v puts g*v/2 into each output, so g is twice the
* per-node current over v. The offset is the input that nulls that current.
dc vinp -5m 5m 1m
let vd = 2 * (v(inp) - v(vcm))
let inode = (i(voutp) - i(voutn)) / 2
let islope = (inode[10] - inode[0]) / (vd[10] - vd[0])
let g_ms = 2e3 * islope
let offset_mv = 1e3 * inode[5] / islope
echo "input sweep done"

* Sweep the outputs with the inputs at vcm
dc vop -5m 5m 1m
let vo = 2 * (v(ocp) - v(ocm))
let iload = -(i(voutp) - i(voutn)) / 2
let gout_us = 1e6 * (iload[10] - iload[0]) / (vo[10] - vo[0])
echo "output sweep done"

* Sweep the replica side for R_th
dc vrth -5m 5m 1m
let irth = i(vrth_meter)
let r_chain = (v(rth_a)[10] - v(rth_a)[0]) / (irth[10] - irth[0])
* Add the port share, 25 Ohm against the other bank's branch
let r_th_ohm = r_chain + 23
let delta = 2 * dc1.g_ms * 1e-3 * r_th_ohm
echo "replica sweep done"

* Print the figures
echo "g_ms = $&dc1.g_ms"
echo "gout_us = $&dc2.gout_us"
echo "vcm_v = $&op1.vcm_op"
echo "vddgm_v = $&op1.vddgm_op"
echo "offset_mv = $&dc1.offset_mv"
echo "r_th_ohm = $&r_th_ohm"
echo "delta = $&delta"
.endc
.end
