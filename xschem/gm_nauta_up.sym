v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -10 -80 -10 {}
L 4 -120 10 -80 10 {}
L 4 80 -10 120 -10 {}
L 4 80 10 120 10 {}
L 4 0 -70 0 -30 {}
L 4 0 30 0 70 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=inp dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=inn dir=in}
B 5 117.5 -12.5 122.5 -7.5 {name=outp dir=out}
B 5 117.5 7.5 122.5 12.5 {name=outn dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=vddgm dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
P 4 5 -80 -30 80 -30 80 30 -80 30 -80 -30 {}
T {@symname} -60 35 0 0 0.25 0.25 {}
T {@name} -60 -50 0 0 0.25 0.25 {}
T {inp} -75 -16 0 0 0.2 0.2 {}
T {inn} -75 4 0 0 0.2 0.2 {}
T {outp} 75 -16 0 1 0.2 0.2 {}
T {outn} 75 4 0 1 0.2 0.2 {}
T {vddgm} 3 -28 0 0 0.15 0.15 {}
T {vss} 3 14 0 0 0.15 0.15 {}
