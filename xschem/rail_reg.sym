v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -30 -80 -30 {}
L 4 -120 -10 -80 -10 {}
L 4 -120 10 -80 10 {}
L 4 -120 30 -80 30 {}
L 4 -120 50 -80 50 {}
L 4 80 -20 120 -20 {}
L 4 80 0 120 0 {}
L 4 80 20 120 20 {}
L 4 0 -90 0 -50 {}
L 4 0 70 0 90 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=icgm dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=ibias dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=en_bias dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=vsense dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=gsense dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=nbias dir=out}
B 5 117.5 -2.5 122.5 2.5 {name=vddgm dir=out}
B 5 117.5 17.5 122.5 22.5 {name=vcm dir=out}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
P 4 5 -80 -50 80 -50 80 70 -80 70 -80 -50 {}
T {@symname} -60 75 0 0 0.25 0.25 {}
T {@name} -60 -70 0 0 0.25 0.25 {}
T {icgm} -75 -36 0 0 0.2 0.2 {}
T {ibias} -75 -16 0 0 0.2 0.2 {}
T {en_bias} -75 4 0 0 0.2 0.2 {}
T {vsense} -75 24 0 0 0.2 0.2 {}
T {gsense} -75 44 0 0 0.2 0.2 {}
T {nbias} 75 -26 0 1 0.2 0.2 {}
T {vddgm} 75 -6 0 1 0.2 0.2 {}
T {vcm} 75 14 0 1 0.2 0.2 {}
T {vdd} 3 -48 0 0 0.15 0.15 {}
T {vss} 3 54 0 0 0.15 0.15 {}
