standby current of the IP, clock parked and clock running
.include ../spice/pocnpath.spice

* Ramp both supplies in 50 ns so that the dividers start from a known state. With a 10 ns ramp
* ngspice stopped with a time step too small at the parked clock pin at fast_hot.
vsup sup 0 pwl(0 0 50n {vdd})
vparked sup vdd_parked dc 0
vclocked sup vdd_clocked dc 0
vlogic logic 0 0
ibias_parked 0 ibias_parked 0
ibias_clocked 0 ibias_clocked 0

* Park the first clock with clk_p low and clk_n high, through 100 ohm per side as in the filter benches
vpark_p park_p 0 0
vpark_n park_n 0 pwl(0 0 50n {vdd})
rpark_p park_p parked_p 100
rpark_n park_n parked_n 100
xparked rf_p rf_n parked_p parked_n out_p out_n ibias_parked logic logic logic logic logic vdd_parked 0 pocnpath

* Run the second clock at 2 GHz from 1.94 us with en_lo low, so that only the divider toggles.
* Its edges start after the standby window, whose time steps they would otherwise set.
vrun_p run_p 0 pulse(0 {vdd} 1.94u 62.5p 62.5p 187.5p 500p)
vrun_n run_n 0 pulse({vdd} 0 1.94u 62.5p 62.5p 187.5p 500p)
rrun_p run_p clocked_p 100
rrun_n run_n clocked_n 100
xclocked crf_p crf_n clocked_p clocked_n cout_p cout_n ibias_clocked logic logic logic logic logic vdd_clocked 0 pocnpath

* Load each port as the filter benches do
rsource rf_p rf_n 50
rsource_c crf_p crf_n 50
cout_p out_p 0 100f
cout_n out_n 0 100f
ccout_p cout_p 0 100f
ccout_n cout_n 0 100f

.control
save vparked#branch vclocked#branch vdd_parked
tran 1n 2u 0 1n
echo "transient done"

* Average the parked current over 0.5 us and the clocked one over 80 clock periods
meas tran parked_a avg i(vparked) from=1.44u to=1.94u
meas tran clocked_a avg i(vclocked) from=1.96u to=2u
meas tran supply_v find v(vdd_parked) at=2u
let standby_ua = 1e6 * parked_a
let divider_ua = 1e6 * clocked_a

* Void the run when the supply current flows backwards, as a junction lifted from a pin would
if parked_a < -1n
  echo "supply current flows into the supply"
  let standby_ua = 1e6
end
echo "standby_ua = $&standby_ua"
echo "divider_ua = $&divider_ua"
.endc
.end
