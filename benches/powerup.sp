powerup pocnpath_ctrl in Icarus starting the whole filter from a supply ramp
.include parts.spice
.include ../spice/pocnpath.spice
.include STDCELLS

* supply ramp, bias current and the next stage's own supply
vip vdd 0 pwl(0 0 1u {vdd})
vlnta vdd_lnta 0 {vdd}
iib 0 ibias 10u

* control clock at its closing frequency of 50 MHz, reset released after the ramp, then the request
vclk clk_a 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
vrst rst_a 0 pwl(0 0 1.2u 0 1.21u {vdd})
ven en_a 0 pwl(0 0 1.5u 0 1.51u {vdd})
xcode trim_a0 trim_a1 trim_a2 vdd_lnta 0 trim_code code=3
ain [clk_a rst_a en_a trim_a0 trim_a1 trim_a2] [clk_ctrl rst_n en trim0 trim1 trim2] logic_in
.model logic_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p

* the controller, and its outputs through the kit's buffer cell on the IP's supply
actrl [clk_ctrl rst_n en trim0 trim1 trim2] [en_bias_d en_lo_d cd_trim0_d cd_trim1_d cd_trim2_d ready_d] ctrl_sim
.model ctrl_sim d_cosim simulation="ivlng" sim_args=["CTRL_VVP"]
aout [en_bias_d en_lo_d cd_trim0_d cd_trim1_d cd_trim2_d ready_d] [en_bias_b en_lo_b cd_trim0_b cd_trim1_b cd_trim2_b ready_b] logic_out
.model logic_out dac_bridge out_low=0 out_high=1.2 t_rise=50p t_fall=50p

* 1 kohm and 5 fF from each bridge to its buffer, the wire of the logic's output cell. Driven
* straight from the bridges, the buffers' inner nodes stopped ngspice with a time step too small
* after en_lo at tt.
ren_bias_w en_bias_b en_bias_l 1k
cen_bias_w en_bias_l 0 5f
ren_lo_w en_lo_b en_lo_l 1k
cen_lo_w en_lo_l 0 5f
rcd_trim0_w cd_trim0_b cd_trim0_l 1k
ccd_trim0_w cd_trim0_l 0 5f
rcd_trim1_w cd_trim1_b cd_trim1_l 1k
ccd_trim1_w cd_trim1_l 0 5f
rcd_trim2_w cd_trim2_b cd_trim2_l 1k
ccd_trim2_w cd_trim2_l 0 5f
rready_w ready_b ready_l 1k
cready_w ready_l 0 5f
xb_bias en_bias en_bias_l vdd 0 sg13g2_buf_2
xb_lo en_lo en_lo_l vdd 0 sg13g2_buf_2
xb_trim0 cd_trim0 cd_trim0_l vdd 0 sg13g2_buf_2
xb_trim1 cd_trim1 cd_trim1_l vdd 0 sg13g2_buf_2
xb_trim2 cd_trim2 cd_trim2_l vdd 0 sg13g2_buf_2
xb_ready ready ready_l vdd 0 sg13g2_buf_2

* The LO source starts with en_lo, as the receiver's synthesizer does, so that the run takes no
* clock edges through the rail wait: a pulse source, as in the filter benches, whose swing comes
* up with tone_env over about 15 ns. Its corners are breakpoints, so it runs only from a start
* time a little before en_lo that measure/powerup.py puts in (and it refuses a run whose en_lo
* comes earlier). Stopped, it rests at clk_p low and clk_n high; with both inputs low the
* divider took eight times the time points. A swing switched on by a comparison of en_lo
* stopped ngspice with a time step too small at the start, and an LO with no breakpoints (a tanh
* of a sine) did so at an LO edge in about one run of three.
vlo lo_on 0 pulse(0 {vdd} LO_START 62.5p 62.5p {0.5 / 800e6 - 62.5p} {1 / 800e6})
bclk_p cp 0 v = v(lo_on) * min(max(v(tone_env) / {vdd}, 0), 1)
bclk_n cn 0 v = {vdd} - v(cp)
rclk_p cp clk_p 100
rclk_n cn clk_n 100

* The centre tone comes on with en_lo, smoothed over about 15 ns, because a tone through the
* whole rail wait would cost more time points than the rest of the run.
rtone_env en_lo tone_env 5k
ctone_env tone_env 0 1p
btone s0 s1 v = 10e-3 * sin(2 * pi * 400e6 * time) * v(tone_env) / {vdd}
rsp s0 rf_p 25
rsn s1 rf_n 25

* filter and next stage
xdut rf_p rf_n clk_p clk_n out_p out_n ibias en_bias en_lo cd_trim0 cd_trim1 cd_trim2 vdd 0 pocnpath
xload out_p out_n lnta_p lnta_n trip vdd_lnta 0 lnta_pair

* The filter benches' trtol, with the configuration's reltol of 1e-3: with 2e-3 ngspice stopped
* with a time step too small 150 ns after en_lo at fast_hot.
.option trtol=10

.control
* ngspice drops trtol to 1 when XSPICE devices are present; keep the filter benches' 10
set xtrtol=10
set wr_singlescale
set wr_vecnames
save v(en_a) v(out_p) v(out_n) v(en_bias) v(en_lo) v(ready) v(cd_trim0) v(cd_trim1) v(cd_trim2) v(vdd) v(xdut.vddgm) v(xdut.ph1)
tran 100p STOP 0 2n
rusage time
let out = v(out_p) - v(out_n)
let request = v(en_a)
let en_bias = v(en_bias)
let en_lo = v(en_lo)
let ready = v(ready)
let cd_trim0 = v(cd_trim0)
let cd_trim1 = v(cd_trim1)
let cd_trim2 = v(cd_trim2)
let supply = v(vdd)
let rail = v(xdut.vddgm)
let ph1 = v(xdut.ph1)
linearize out request en_bias en_lo ready cd_trim0 cd_trim1 cd_trim2 supply rail ph1
wrdata powerup.dat out request en_bias en_lo ready cd_trim0 cd_trim1 cd_trim2 supply rail ph1
.endc
.end
