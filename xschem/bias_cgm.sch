v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en_bias}
C {opin.sym} -400 40 0 0 {name=p2 lab=icgm}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
T {Enable} -40 -100 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mpinv l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=en_bias}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {logic inverter} 90 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=Mninv l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l5 lab=en_bias}
C {lab_pin.sym} 580 -30 0 1 {name=l6 lab=enb}
C {lab_pin.sym} 580 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l8 lab=vss}
T {logic inverter} 650 -20 0 0 0.2 0.2 {}
T {Beta multiplier} -40 120 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=Mn1 l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 20 190 0 1 {name=l10 lab=nb}
C {lab_pin.sym} 20 250 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l12 lab=vss}
T {transconductor nmos fingers at their own current density} 90 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 220 0 0 {name=Mn2 l=0.5u w=256u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 220 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 580 190 0 1 {name=l14 lab=pb}
C {lab_pin.sym} 580 250 0 1 {name=l15 lab=nr}
C {lab_pin.sym} 580 220 0 1 {name=l16 lab=vss}
T {8x Mn1, gm of Mn1 set by Rcgm} 650 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1120 220 0 0 {name=Rcgm w=1u l=206u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 190 0 0 {name=l17 lab=nr}
C {lab_pin.sym} 1120 250 0 0 {name=l18 lab=vss}
T {rsil so the current and g follow the isolation resistors} 1180 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 220 0 0 {name=Mp1 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 220 0 0 {name=l19 lab=pb}
C {lab_pin.sym} 1700 190 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1700 250 0 1 {name=l21 lab=pb}
C {lab_pin.sym} 1700 220 0 1 {name=l22 lab=vdd}
T {long pmos mirror for supply rejection} 1770 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=Mp2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 440 0 0 {name=l23 lab=pb}
C {lab_pin.sym} 20 410 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 20 470 0 1 {name=l25 lab=nb}
C {lab_pin.sym} 20 440 0 1 {name=l26 lab=vdd}
T {matches Mp1} 90 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 440 0 0 {name=Mp3 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 440 0 0 {name=l27 lab=pb}
C {lab_pin.sym} 580 410 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 580 470 0 1 {name=l29 lab=icgm}
C {lab_pin.sym} 580 440 0 1 {name=l30 lab=vdd}
T {half the core current, sourced into the rail regulator} 650 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 440 0 0 {name=Cpb model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 410 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1120 470 0 0 {name=l32 lab=pb}
T {holds the mirror gates against supply steps} 1180 420 0 0 0.2 0.2 {}
T {Power-down} -40 560 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=Mpoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l33 lab=en_bias}
C {lab_pin.sym} 20 630 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 20 690 0 1 {name=l35 lab=pb}
C {lab_pin.sym} 20 660 0 1 {name=l36 lab=vdd}
T {turns the pmos mirror off when disabled} 90 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 660 0 0 {name=Mnoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 660 0 0 {name=l37 lab=enb}
C {lab_pin.sym} 580 630 0 1 {name=l38 lab=nb}
C {lab_pin.sym} 580 690 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 580 660 0 1 {name=l40 lab=vss}
T {turns the nmos side off when disabled} 650 640 0 0 0.2 0.2 {}
T {Start-up} -40 780 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=Mpst l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 880 0 0 {name=l41 lab=enb}
C {lab_pin.sym} 20 850 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 20 910 0 1 {name=l43 lab=st}
C {lab_pin.sym} 20 880 0 1 {name=l44 lab=vdd}
T {weak pull-up, leaks about 0.1 uA while on} 90 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 880 0 0 {name=Mnsense l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 880 0 0 {name=l45 lab=nb}
C {lab_pin.sym} 580 850 0 1 {name=l46 lab=st}
C {lab_pin.sym} 580 910 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 580 880 0 1 {name=l48 lab=vss}
T {outruns the pull-up once nb carries current} 650 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 880 0 0 {name=Mnstoff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 880 0 0 {name=l49 lab=enb}
C {lab_pin.sym} 1140 850 0 1 {name=l50 lab=st}
C {lab_pin.sym} 1140 910 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1140 880 0 1 {name=l52 lab=vss}
T {no start-up kick while disabled} 1210 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 880 0 0 {name=Mpsti l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 880 0 0 {name=l53 lab=st}
C {lab_pin.sym} 1700 850 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1700 910 0 1 {name=l55 lab=stb}
C {lab_pin.sym} 1700 880 0 1 {name=l56 lab=vdd}
T {start-up state, inverted for the keeper} 1770 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=Mnsti l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l57 lab=st}
C {lab_pin.sym} 20 1070 0 1 {name=l58 lab=stb}
C {lab_pin.sym} 20 1130 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l60 lab=vss}
T {start-up state, inverted for the keeper} 90 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1100 0 0 {name=Mnkick l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1100 0 0 {name=l61 lab=st}
C {lab_pin.sym} 580 1070 0 1 {name=l62 lab=pb}
C {lab_pin.sym} 580 1130 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 580 1100 0 1 {name=l64 lab=vss}
T {pulls the pmos gates down, outruns Mpkeep many times over} 650 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1100 0 0 {name=Mpkeep l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 1100 0 0 {name=l65 lab=stb}
C {lab_pin.sym} 1140 1070 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1140 1130 0 1 {name=l67 lab=pb}
C {lab_pin.sym} 1140 1100 0 1 {name=l68 lab=vdd}
T {holds the pmos gates high until the kick, so leakage never starts the core} 1210 1080 0 0 0.2 0.2 {}
