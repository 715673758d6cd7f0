Phase generator at a 1 GHz LO from a supply ramp
.include ../spice/lo_gen.spice

.param vdd=1.2
.param fclk=2e9 tedge=62.5p vcm=0.33

* Ramp the supply, then enable the phases
vsup vdd 0 pwl(0 0 0.1n 0 1.1n {vdd})
ven en_lo 0 pwl(0 0 4n 0 4.05n {vdd})

* Drive the clock through 100 ohm per side
vclkp clk_p_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
vclkn clk_n_src 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
rclkp clk_p_src clk_p 100
rclkn clk_n_src clk_n 100

xdut clk_p clk_n en_lo ph1 ph2 ph3 ph4 vdd 0 lo_gen

* Load each phase with its four switch gates, the core's extracted phase wiring (41.2, 43.4,
* 41.2 and 41.8 fF) and 20 fF for the route from lo_gen to the core (about 100 um of metal4)
vcm vcm 0 {vcm}
xs1a vcm ph1 vcm 0 sg13_lv_nmos w=16u l=0.13u ng=4
xs1b vcm ph1 vcm 0 sg13_lv_nmos w=16u l=0.13u ng=4
xs1c vcm ph1 vcm 0 sg13_lv_nmos w=16u l=0.13u ng=4
xs1d vcm ph1 vcm 0 sg13_lv_nmos w=16u l=0.13u ng=4
cw1 ph1 0 61.2f
xs2a vcm ph2 vcm 0 sg13_lv_nmos w=16u l=0.13u ng=4
xs2b vcm ph2 vcm 0 sg13_lv_nmos w=16u l=0.13u ng=4
xs2c vcm ph2 vcm 0 sg13_lv_nmos w=16u l=0.13u ng=4
xs2d vcm ph2 vcm 0 sg13_lv_nmos w=16u l=0.13u ng=4
cw2 ph2 0 63.4f
xs3a vcm ph3 vcm 0 sg13_lv_nmos w=16u l=0.13u ng=4
xs3b vcm ph3 vcm 0 sg13_lv_nmos w=16u l=0.13u ng=4
xs3c vcm ph3 vcm 0 sg13_lv_nmos w=16u l=0.13u ng=4
xs3d vcm ph3 vcm 0 sg13_lv_nmos w=16u l=0.13u ng=4
cw3 ph3 0 61.2f
xs4a vcm ph4 vcm 0 sg13_lv_nmos w=16u l=0.13u ng=4
xs4b vcm ph4 vcm 0 sg13_lv_nmos w=16u l=0.13u ng=4
xs4c vcm ph4 vcm 0 sg13_lv_nmos w=16u l=0.13u ng=4
xs4d vcm ph4 vcm 0 sg13_lv_nmos w=16u l=0.13u ng=4
cw4 ph4 0 61.8f

* Bias one switch alone at vcm to read its threshold
vgth gth 0 0.9
vdth dth 0 {vcm+0.05}
xvth dth gth vcm 0 sg13_lv_nmos w=16u l=0.13u ng=4

.control
save ph1 ph2 ph3 ph4 vdd vcm vsup#branch

* Set the on threshold from the switch at this corner
op
let on_level = v(vcm) + @n.xvth.nsg13_lv_nmos[vth]
set on_v = $&on_level

echo lo_gen: on threshold $on_v V, running the transient
tran 2p 12.2n

* Take levels once the supply has settled
meas tran vsup find v(vdd) at=7n
let lo = 0.1 * vsup
let hi = 0.9 * vsup

* Check that en_lo low holds every phase low
let idle_v = 0
foreach k 1 2 3 4
  meas tran held max v(ph$k) from=2n to=3.9n
  if held > idle_v
    let idle_v = held
  end
end

* Find the slowest edge, the gaps and the rising-edge spacing over three LO periods
echo lo_gen: measuring edges, gaps and skew
let period = 1e-9
let mid = 0.5 * vsup
let skew = 0
let edge = 0
let gap_least = 1
let gap_most = -1
foreach start 7e-9 8e-9 9e-9
  foreach k 1 2 3 4
    let following = $k % 4 + 1
    meas tran rise_lo when v(ph$k)=$&lo rise=1 td=$start
    meas tran rise_hi when v(ph$k)=$&hi rise=1 td=$&rise_lo
    meas tran fall_hi when v(ph$k)=$&hi fall=1 td=$start
    meas tran fall_lo when v(ph$k)=$&lo fall=1 td=$&fall_hi
    if rise_hi - rise_lo > edge
      let edge = rise_hi - rise_lo
    end
    if fall_lo - fall_hi > edge
      let edge = fall_lo - fall_hi
    end
    meas tran off_t when v(ph$k)=$on_v fall=1 td=$start
    let look = off_t - period / 4
    meas tran on_t when v(ph$&following)=$on_v rise=1 td=$&look
    let gap = on_t - off_t
    if gap < gap_least
      let gap_least = gap
    end
    if gap > gap_most
      let gap_most = gap
    end
    meas tran this_mid when v(ph$k)=$&mid rise=1 td=$start
    let look = this_mid + period / 8
    meas tran next_mid when v(ph$&following)=$&mid rise=1 td=$&look
    let spacing = abs(next_mid - this_mid - period / 4)
    if spacing > skew
      let skew = spacing
    end
  end
end

* Average the supply over whole LO periods
meas tran isup avg i(vsup) from=7n to=12n

let edge_ps = edge * 1e12
let gap_ps = gap_least * 1e12
let gap_pct = gap_most / period * 100
let power_mw = -isup * vsup * 1e3
let skew_ps = skew * 1e12
let idle_mv = idle_v * 1e3
let on_v = $on_v
print on_v
print idle_mv
print edge_ps
print gap_ps
print gap_pct
print power_mw
print skew_ps
.endc
.end
