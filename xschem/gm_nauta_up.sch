v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vddgm}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {Main inverters} -40 -100 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mpa l=0.2u w=69.12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vddgm}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=outn}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vddgm}
T {4 fingers, g 8% over the nominal cell, for bank B, which moves up} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=Mna l=0.5u w=39.76u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 580 -30 0 1 {name=l6 lab=outn}
C {lab_pin.sym} 580 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=vss}
T {long nmos, 1.15 x half the pmos width: trip point near 0.30 V, 0.376 V at worst} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=Mpb l=0.2u w=69.12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 0 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 1140 -30 0 1 {name=l10 lab=vddgm}
C {lab_pin.sym} 1140 30 0 1 {name=l11 lab=outp}
C {lab_pin.sym} 1140 0 0 1 {name=l12 lab=vddgm}
T {4 fingers, g 8% over the nominal cell, for bank B, which moves up} 1210 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=Mnb l=0.5u w=39.76u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 0 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 1700 -30 0 1 {name=l14 lab=outp}
C {lab_pin.sym} 1700 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1700 0 0 1 {name=l16 lab=vss}
T {long nmos, 1.15 x half the pmos width: trip point near 0.30 V, 0.376 V at worst} 1770 -20 0 0 0.2 0.2 {}
T {Diode loads, hold the output common mode} -40 120 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=Mpdp l=0.2u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 20 190 0 1 {name=l18 lab=vddgm}
C {lab_pin.sym} 20 250 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 20 220 0 1 {name=l20 lab=vddgm}
T {2 fingers, common-mode load with the cross pair} 90 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 220 0 0 {name=Mndp l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 220 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 580 190 0 1 {name=l22 lab=outp}
C {lab_pin.sym} 580 250 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 580 220 0 1 {name=l24 lab=vss}
T {long nmos, 1.15 x half the pmos width: trip point near 0.30 V, 0.376 V at worst} 650 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 220 0 0 {name=Mpdn l=0.2u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 220 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 1140 190 0 1 {name=l26 lab=vddgm}
C {lab_pin.sym} 1140 250 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 1140 220 0 1 {name=l28 lab=vddgm}
T {2 fingers, common-mode load with the cross pair} 1210 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 220 0 0 {name=Mndn l=0.5u w=18.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 220 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 1700 190 0 1 {name=l30 lab=outn}
C {lab_pin.sym} 1700 250 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1700 220 0 1 {name=l32 lab=vss}
T {long nmos, 1.15 x half the pmos width: trip point near 0.30 V, 0.376 V at worst} 1770 200 0 0 0.2 0.2 {}
T {Cross-coupled loads, cancel the differential conductance} -40 340 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=Mpxp l=0.2u w=34.4u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l33 lab=outn}
C {lab_pin.sym} 20 410 0 1 {name=l34 lab=vddgm}
C {lab_pin.sym} 20 470 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 20 440 0 1 {name=l36 lab=vddgm}
T {3 narrow fingers, 7.5% more width than the diode load leaves gout near +30 uS at tt} 90 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 440 0 0 {name=Mnxp l=0.5u w=19.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 440 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 580 410 0 1 {name=l38 lab=outp}
C {lab_pin.sym} 580 470 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 580 440 0 1 {name=l40 lab=vss}
T {long nmos, 1.15 x half the pmos width: trip point near 0.30 V, 0.376 V at worst} 650 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 440 0 0 {name=Mpxn l=0.2u w=34.4u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 440 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 1140 410 0 1 {name=l42 lab=vddgm}
C {lab_pin.sym} 1140 470 0 1 {name=l43 lab=outn}
C {lab_pin.sym} 1140 440 0 1 {name=l44 lab=vddgm}
T {3 narrow fingers, 7.5% more width than the diode load leaves gout near +30 uS at tt} 1210 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 440 0 0 {name=Mnxn l=0.5u w=19.8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 440 0 0 {name=l45 lab=outp}
C {lab_pin.sym} 1700 410 0 1 {name=l46 lab=outn}
C {lab_pin.sym} 1700 470 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1700 440 0 1 {name=l48 lab=vss}
T {long nmos, 1.15 x half the pmos width: trip point near 0.30 V, 0.376 V at worst} 1770 420 0 0 0.2 0.2 {}
