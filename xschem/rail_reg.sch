v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=icgm}
C {ipin.sym} -400 40 0 0 {name=p2 lab=ibias}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en_bias}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vsense}
C {ipin.sym} -400 140 0 0 {name=p10 lab=gsense}
C {opin.sym} -400 160 0 0 {name=p5 lab=nbias}
C {opin.sym} -400 200 0 0 {name=p6 lab=vddgm}
C {opin.sym} -400 240 0 0 {name=p7 lab=vcm}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {Bias current input} -40 -100 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rnb w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=nbias}
T {20 kOhm, with Mcnb keeps clock pickup on the ibias route off the mirror gates} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=Mnbias l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} 580 -30 0 1 {name=l4 lab=nbias}
C {lab_pin.sym} 580 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l6 lab=vss}
T {mirror master for every ibias copy} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=Mcnb l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 0 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} 1140 -30 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 1140 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 1140 0 0 1 {name=l10 lab=vss}
T {MOS capacitor, 1.1 pF, pole near 7 MHz with Rnb} 1210 -20 0 0 0.2 0.2 {}
T {Replica feed} -40 240 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=Mnfi l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 340 0 0 {name=l11 lab=icgm}
C {lab_pin.sym} 20 310 0 1 {name=l12 lab=icgm}
C {lab_pin.sym} 20 370 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 20 340 0 1 {name=l14 lab=vss}
T {takes icgm from the bias} 90 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 340 0 0 {name=Mnfo l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 340 0 0 {name=l15 lab=icgm}
C {lab_pin.sym} 580 310 0 1 {name=l16 lab=fp}
C {lab_pin.sym} 580 370 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 580 340 0 1 {name=l18 lab=vss}
T {1:1 copy} 650 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 340 0 0 {name=Mpfd l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 340 0 0 {name=l19 lab=fp}
C {lab_pin.sym} 1140 310 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1140 370 0 1 {name=l21 lab=fp}
C {lab_pin.sym} 1140 340 0 1 {name=l22 lab=vdd}
T {pmos mirror master} 1210 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 340 0 0 {name=Mpfo l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 340 0 0 {name=l23 lab=fp}
C {lab_pin.sym} 1700 310 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1700 370 0 1 {name=l25 lab=vrep}
C {lab_pin.sym} 1700 340 0 1 {name=l26 lab=vdd}
T {copies icgm into the replica supply} 1770 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=Mcrep l=10u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 560 0 0 {name=l27 lab=vrep}
C {lab_pin.sym} 20 530 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 20 590 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 20 560 0 1 {name=l30 lab=vss}
T {MOS capacitor, 1.2 pF on the replica supply, filters the mirror noise} 90 540 0 0 0.2 0.2 {}
T {Replica inverter} -40 800 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=Mprep l=0.2u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l31 lab=vcm}
C {lab_pin.sym} 20 870 0 1 {name=l32 lab=vrep}
C {lab_pin.sym} 20 930 0 1 {name=l33 lab=vcm}
C {lab_pin.sym} 20 900 0 1 {name=l34 lab=vrep}
T {2 fingers of the transconductor inverter, half a main inverter} 90 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 900 0 0 {name=Mnrep l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 900 0 0 {name=l35 lab=vcm}
C {lab_pin.sym} 580 870 0 1 {name=l36 lab=vcm}
C {lab_pin.sym} 580 930 0 1 {name=l37 lab=gsense}
C {lab_pin.sym} 580 900 0 1 {name=l38 lab=vss}
T {self-biased at its trip point, gives vcm; its source is the ground sensed at the cells} 650 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 900 0 0 {name=Mcvcm l=20u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 900 0 0 {name=l39 lab=vcm}
C {lab_pin.sym} 1140 870 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1140 930 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1140 900 0 1 {name=l42 lab=vss}
T {MOS capacitor, 4 pF of vcm decoupling, long channel so it stays inverted at vcm} 1210 880 0 0 0.2 0.2 {}
T {Error amplifier} -40 1140 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1240 0 0 {name=Mntail l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1240 0 0 {name=l43 lab=nbias}
C {lab_pin.sym} 20 1210 0 1 {name=l44 lab=tail}
C {lab_pin.sym} 20 1270 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 20 1240 0 1 {name=l46 lab=vss}
T {copy of ibias, 10 uA tail} 90 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1240 0 0 {name=Mnfb l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1240 0 0 {name=l47 lab=vsense}
C {lab_pin.sym} 580 1210 0 1 {name=l48 lab=ead}
C {lab_pin.sym} 580 1270 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 580 1240 0 1 {name=l50 lab=vss}
T {senses vddgm at the cells, W/L 0.5 keeps the tail above 0.2 V} 650 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1240 0 0 {name=Mnref l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1240 0 0 {name=l51 lab=vrep}
C {lab_pin.sym} 1140 1210 0 1 {name=l52 lab=pg}
C {lab_pin.sym} 1140 1270 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 1140 1240 0 1 {name=l54 lab=vss}
T {replica supply as reference, long for matching} 1210 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1240 0 0 {name=Mpld l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1240 0 0 {name=l55 lab=ead}
C {lab_pin.sym} 1700 1210 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1700 1270 0 1 {name=l57 lab=ead}
C {lab_pin.sym} 1700 1240 0 1 {name=l58 lab=vdd}
T {mirror load} 1770 1220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1460 0 0 {name=Mplo l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1460 0 0 {name=l59 lab=ead}
C {lab_pin.sym} 20 1430 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 20 1490 0 1 {name=l61 lab=pg}
C {lab_pin.sym} 20 1460 0 1 {name=l62 lab=vdd}
T {mirror load, output at the pass gate} 90 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1460 0 0 {name=Mpen l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1460 0 0 {name=l63 lab=en_bias}
C {lab_pin.sym} 580 1430 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 580 1490 0 1 {name=l65 lab=pg}
C {lab_pin.sym} 580 1460 0 1 {name=l66 lab=vdd}
T {shuts the pass device when disabled} 650 1440 0 0 0.2 0.2 {}
T {Pass device and decoupling} -40 1700 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=Mpass l=0.13u w=320u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l67 lab=pg}
C {lab_pin.sym} 20 1770 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l69 lab=vddgm}
C {lab_pin.sym} 20 1800 0 1 {name=l70 lab=vdd}
T {1.1 mA for the four cells at tt, a third of the first pass device} 90 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1800 0 0 {name=Mcgm l=10u w=40u ng=4 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1800 0 0 {name=l71 lab=vddgm}
C {lab_pin.sym} 580 1770 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 580 1830 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 580 1800 0 1 {name=l74 lab=vss}
T {MOS capacitor, 9.6 pF, keeps the vddgm pole well above the 15 MHz crossover} 650 1780 0 0 0.2 0.2 {}
T {Bias pin clamp} -40 2040 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2140 0 0 {name=Mpinv l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2140 0 0 {name=l75 lab=en_bias}
C {lab_pin.sym} 20 2110 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 20 2170 0 1 {name=l77 lab=enb}
C {lab_pin.sym} 20 2140 0 1 {name=l78 lab=vdd}
T {logic inverter} 90 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2140 0 0 {name=Mninv l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2140 0 0 {name=l79 lab=en_bias}
C {lab_pin.sym} 580 2110 0 1 {name=l80 lab=enb}
C {lab_pin.sym} 580 2170 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 580 2140 0 1 {name=l82 lab=vss}
T {logic inverter} 650 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 2140 0 0 {name=Mclamp l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 2140 0 0 {name=l83 lab=enb}
C {lab_pin.sym} 1140 2110 0 1 {name=l84 lab=ibias}
C {lab_pin.sym} 1140 2170 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1140 2140 0 1 {name=l86 lab=vss}
T {holds ibias at vss while disabled, so a reference left on can't lift the pin into a junction} 1210 2120 0 0 0.2 0.2 {}
