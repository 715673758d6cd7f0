* Bench parts
.include lnta.spice

* raised-cosine onset of a tone, 0 before x = 0 and 1 after x = 1
.func onset(x) {0.5 * (1 - cos(pi * min(max(x, 0), 1)))}

* floating differential source, 2 x 25 ohm, tones on a 5 MHz grid
.subckt tones_grid5 p n centre=400e6 emf=10e-3
vt0 s0 s1 dc 0 sin(0 {emf} {centre})
vtp5 s1 s2 dc 0 sin(0 {emf} {centre+5e6})
vtm5 s2 s3 dc 0 sin(0 {emf} {centre-5e6})
vtp10 s3 s4 dc 0 sin(0 {emf} {centre+10e6})
vtm10 s4 s5 dc 0 sin(0 {emf} {centre-10e6})
vtp50 s5 s6 dc 0 sin(0 {emf} {centre+50e6})
vtm50 s6 s7 dc 0 sin(0 {emf} {centre-50e6})
rsp s0 p 25
rsn s7 n 25
.ends

* differential rail-to-rail clock, 50 ps 10-90 edges, 100 ohm per side
.subckt clock p n vss frequency=800e6 high=1.2
vcp cp vss pulse(0 {high} 0 62.5p 62.5p {0.5/frequency-62.5p} {1/frequency})
vcn cn vss pulse({high} 0 0 62.5p 62.5p {0.5/frequency-62.5p} {1/frequency})
rcp cp p 100
rcn cn n 100
.ends

* next stage on its own supply, and its self-biased twin for the trip point
.subckt lnta_pair in_p in_n out_p out_n trip vdd_lnta vss
xp in_p out_p vdd_lnta vss lnta
xn in_n out_n vdd_lnta vss lnta
xtrip trip_in trip vdd_lnta vss lnta
.ends

* static C_d trim code as logic levels, the nominal code 3 unless told
.subckt trim_code cd_trim0 cd_trim1 cd_trim2 vdd vss code=3
e0 cd_trim0 vss vdd vss {code - 2*floor(code/2)}
e1 cd_trim1 vss vdd vss {floor(code/2) - 2*floor(code/4)}
e2 cd_trim2 vss vdd vss {floor(code/4)}
.ends
