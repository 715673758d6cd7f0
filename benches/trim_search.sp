trim_search held-phase pole of one bank at every C_d code
.include parts.spice

* one bank held in phase 1 from a floating 2 x 25 ohm source, no shift cells
.subckt held_bank sup cm code=3
vs s_p s_n dc 0 ac 1
rsp s_p rf_p 25
rsn s_n rf_n 25
xrcm_p rf_p cm 0 rppd w=0.5e-6 l=38.65e-6 m=1 b=0
xrcm_n rf_n cm 0 rppd w=0.5e-6 l=38.65e-6 m=1 b=0
xbank rf_p rf_n rfx_p rfx_n bi_p bi_n bq_p bq_n sup 0 0 0 trim0 trim1 trim2 0 npath_bank
xtrim trim0 trim1 trim2 sup 0 trim_code code={code}
.ends

* The production trim is chosen at 27 C and 1.2 V, whatever the corner of the run.
.temp 27
* The Q pairs and the trim units that are off float at DC. A 1 Gohm shunt on every node lets
* the operating point converge at the slow and hot crossings, and moves the poles by 0.01%.
.option rshunt=1e9
vsup sup 0 1.2
vcm cm 0 0.33
xcode0 sup cm held_bank code=0
xcode1 sup cm held_bank code=1
xcode2 sup cm held_bank code=2
xcode3 sup cm held_bank code=3
xcode4 sup cm held_bank code=4
xcode5 sup cm held_bank code=5
xcode6 sup cm held_bank code=6
xcode7 sup cm held_bank code=7

.control
set num_threads=1
ac dec 400 200k 50Meg

* Take the -3 dB frequency of each I pair
let drop0 = db(v(xcode0.bi_p) - v(xcode0.bi_n)) - db(v(xcode0.bi_p)[0] - v(xcode0.bi_n)[0]) + 3.0103
meas ac pole0_hz when drop0=0 fall=1
let drop1 = db(v(xcode1.bi_p) - v(xcode1.bi_n)) - db(v(xcode1.bi_p)[0] - v(xcode1.bi_n)[0]) + 3.0103
meas ac pole1_hz when drop1=0 fall=1
let drop2 = db(v(xcode2.bi_p) - v(xcode2.bi_n)) - db(v(xcode2.bi_p)[0] - v(xcode2.bi_n)[0]) + 3.0103
meas ac pole2_hz when drop2=0 fall=1
let drop3 = db(v(xcode3.bi_p) - v(xcode3.bi_n)) - db(v(xcode3.bi_p)[0] - v(xcode3.bi_n)[0]) + 3.0103
meas ac pole3_hz when drop3=0 fall=1
let drop4 = db(v(xcode4.bi_p) - v(xcode4.bi_n)) - db(v(xcode4.bi_p)[0] - v(xcode4.bi_n)[0]) + 3.0103
meas ac pole4_hz when drop4=0 fall=1
let drop5 = db(v(xcode5.bi_p) - v(xcode5.bi_n)) - db(v(xcode5.bi_p)[0] - v(xcode5.bi_n)[0]) + 3.0103
meas ac pole5_hz when drop5=0 fall=1
let drop6 = db(v(xcode6.bi_p) - v(xcode6.bi_n)) - db(v(xcode6.bi_p)[0] - v(xcode6.bi_n)[0]) + 3.0103
meas ac pole6_hz when drop6=0 fall=1
let drop7 = db(v(xcode7.bi_p) - v(xcode7.bi_n)) - db(v(xcode7.bi_p)[0] - v(xcode7.bi_n)[0]) + 3.0103
meas ac pole7_hz when drop7=0 fall=1
.endc
.end
