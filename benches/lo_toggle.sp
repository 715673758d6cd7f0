Divider toggle at a 2.5 GHz clock
.include ../spice/lo_gen.spice

.param vdd=1.2
.param fclk=2.5e9 tedge=62.5p vcm=0.33

* Ramp the supply with the phases enabled
vsup vdd 0 pwl(0 0 0.1n 0 1.1n {vdd})
ven en_lo 0 pwl(0 0 0.1n 0 1.1n {vdd})

* Drive the clock through 100 ohm per side
vclkp clk_p_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
vclkn clk_n_src 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
rclkp clk_p_src clk_p 100
rclkn clk_n_src clk_n 100

xdut clk_p clk_n en_lo ph1 ph2 ph3 ph4 vdd 0 lo_gen

* Load each phase with 4 switch gates and its wire
vcm vcm 0 {vcm}
xs1a vcm ph1 vcm 0 sg13_lv_nmos w=48u l=0.13u ng=16
xs1b vcm ph1 vcm 0 sg13_lv_nmos w=48u l=0.13u ng=16
xs1c vcm ph1 vcm 0 sg13_lv_nmos w=48u l=0.13u ng=16
xs1d vcm ph1 vcm 0 sg13_lv_nmos w=48u l=0.13u ng=16
cw1 ph1 0 100f
xs2a vcm ph2 vcm 0 sg13_lv_nmos w=48u l=0.13u ng=16
xs2b vcm ph2 vcm 0 sg13_lv_nmos w=48u l=0.13u ng=16
xs2c vcm ph2 vcm 0 sg13_lv_nmos w=48u l=0.13u ng=16
xs2d vcm ph2 vcm 0 sg13_lv_nmos w=48u l=0.13u ng=16
cw2 ph2 0 100f
xs3a vcm ph3 vcm 0 sg13_lv_nmos w=48u l=0.13u ng=16
xs3b vcm ph3 vcm 0 sg13_lv_nmos w=48u l=0.13u ng=16
xs3c vcm ph3 vcm 0 sg13_lv_nmos w=48u l=0.13u ng=16
xs3d vcm ph3 vcm 0 sg13_lv_nmos w=48u l=0.13u ng=16
cw3 ph3 0 100f
xs4a vcm ph4 vcm 0 sg13_lv_nmos w=48u l=0.13u ng=16
xs4b vcm ph4 vcm 0 sg13_lv_nmos w=48u l=0.13u ng=16
xs4c vcm ph4 vcm 0 sg13_lv_nmos w=48u l=0.13u ng=16
xs4d vcm ph4 vcm 0 sg13_lv_nmos w=48u l=0.13u ng=16
cw4 ph4 0 100f

.control
save xdut.i vdd

echo lo_toggle: running the transient
tran 2p 12n

* Time eight periods of I after start-up. The first edge after 3.5 ns is skipped, because at
* slow_cold the divider can still be locking there (one period 12 ps short).
meas tran vsup find v(vdd) at=3.5n
let mid = 0.5 * vsup
meas tran first when v(xdut.i)=$&mid rise=2 td=3.5n
meas tran last when v(xdut.i)=$&mid rise=10 td=3.5n

let div_ratio = 2.5e9 * (last - first) / 8
print div_ratio
.endc
.end
