v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -110 80 110 {}
B 5 97.5 -82.5 102.5 -77.5 {name=rf_p dir=inout}
L 4 80 -80 100 -80 {}
T {rf_p} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=rf_n dir=inout}
L 4 80 -60 100 -60 {}
T {rf_n} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=rfx_p dir=inout}
L 4 80 -40 100 -40 {}
T {rfx_p} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=rfx_n dir=inout}
L 4 80 -20 100 -20 {}
T {rfx_n} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=bi_p dir=inout}
L 4 80 0 100 0 {}
T {bi_p} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=bi_n dir=inout}
L 4 80 20 100 20 {}
T {bi_n} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=bq_p dir=inout}
L 4 80 40 100 40 {}
T {bq_p} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=bq_n dir=inout}
L 4 80 60 100 60 {}
T {bq_n} 75 54 0 1 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=ph1 dir=in}
L 4 -100 -80 -80 -80 {}
T {ph1} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=ph2 dir=in}
L 4 -100 -60 -80 -60 {}
T {ph2} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ph3 dir=in}
L 4 -100 -40 -80 -40 {}
T {ph3} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ph4 dir=in}
L 4 -100 -20 -80 -20 {}
T {ph4} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=cd_trim0 dir=in}
L 4 -100 0 -80 0 {}
T {cd_trim0} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=cd_trim1 dir=in}
L 4 -100 20 -80 20 {}
T {cd_trim1} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=cd_trim2 dir=in}
L 4 -100 40 -80 40 {}
T {cd_trim2} -75 34 0 0 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=vss dir=inout}
L 4 80 80 100 80 {}
T {vss} 75 74 0 1 0.2 0.2 {}
T {@symname} -40 -135 0 0 0.25 0.25 {}
T {@name} -40 115 0 0 0.2 0.2 {}
