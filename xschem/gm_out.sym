v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -70 80 70 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ina_p dir=in}
L 4 -100 -40 -80 -40 {}
T {ina_p} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ina_n dir=in}
L 4 -100 -20 -80 -20 {}
T {ina_n} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=inb_p dir=in}
L 4 -100 0 -80 0 {}
T {inb_p} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inb_n dir=in}
L 4 -100 20 -80 20 {}
T {inb_n} -75 14 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=out_p dir=out}
L 4 80 -40 100 -40 {}
T {out_p} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=out_n dir=out}
L 4 80 -20 100 -20 {}
T {out_n} 75 -26 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=nbias dir=in}
L 4 -100 40 -80 40 {}
T {nbias} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=en_bias dir=in}
L 4 -100 60 -80 60 {}
T {en_bias} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
L 4 80 0 100 0 {}
T {vdd} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
L 4 80 20 100 20 {}
T {vss} 75 14 0 1 0.2 0.2 {}
T {@symname} -40 -95 0 0 0.25 0.25 {}
T {@name} -40 75 0 0 0.2 0.2 {}
