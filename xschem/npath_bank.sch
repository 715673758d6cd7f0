v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=rf_p}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=rf_n}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=rfx_p}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=rfx_n}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=bi_p}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=bi_n}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=bq_p}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=bq_n}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=ph1}
C {ipin.sym} -600 -130 0 0 {name=p10 lab=ph2}
C {ipin.sym} -600 -100 0 0 {name=p11 lab=ph3}
C {ipin.sym} -600 -70 0 0 {name=p12 lab=ph4}
C {iopin.sym} -600 -40 0 0 {name=p13 lab=vss}
T {R_th = R_iso + R_sw + 20 ohm = 91 ohm per side, f_p = 1/(2 pi 4 R_th C_d) = 2.6 MHz} -600 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -300 -300 0 0 {name=R1 w=4e-6 l=27.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -330 0 1 {name=l1 lab=rf_p}
C {lab_pin.sym} -300 -270 0 1 {name=l2 lab=rfx_p}
T {R_iso 50 ohm, rsil like the bias so delta tracks} -270 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -300 -100 0 0 {name=R2 w=4e-6 l=27.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -130 0 1 {name=l3 lab=rf_n}
C {lab_pin.sym} -300 -70 0 1 {name=l4 lab=rfx_n}
T {R_iso 50 ohm} -270 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l5 lab=ph1}
C {lab_pin.sym} 20 -300 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 -330 0 1 {name=l7 lab=rfx_p}
C {lab_pin.sym} 20 -270 0 1 {name=l8 lab=bi_p}
T {R_sw 20.7 ohm at tt, 4 x 56 fF on rfx, rfx on the inner drain (even ng)} 70 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -300 0 0 {name=M2 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -300 0 0 {name=l9 lab=ph1}
C {lab_pin.sym} 280 -300 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 280 -330 0 1 {name=l11 lab=rfx_n}
C {lab_pin.sym} 280 -270 0 1 {name=l12 lab=bi_n}
T {as M1} 330 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -300 0 0 {name=M3 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -300 0 0 {name=l13 lab=ph3}
C {lab_pin.sym} 540 -300 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 540 -330 0 1 {name=l15 lab=rfx_p}
C {lab_pin.sym} 540 -270 0 1 {name=l16 lab=bi_n}
T {as M1} 590 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -300 0 0 {name=M4 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -300 0 0 {name=l17 lab=ph3}
C {lab_pin.sym} 800 -300 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 800 -330 0 1 {name=l19 lab=rfx_n}
C {lab_pin.sym} 800 -270 0 1 {name=l20 lab=bi_p}
T {as M1} 850 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M5 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l21 lab=ph2}
C {lab_pin.sym} 20 -100 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 20 -130 0 1 {name=l23 lab=rfx_p}
C {lab_pin.sym} 20 -70 0 1 {name=l24 lab=bq_p}
T {as M1} 70 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -100 0 0 {name=M6 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -100 0 0 {name=l25 lab=ph2}
C {lab_pin.sym} 280 -100 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 280 -130 0 1 {name=l27 lab=rfx_n}
C {lab_pin.sym} 280 -70 0 1 {name=l28 lab=bq_n}
T {as M1} 330 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -100 0 0 {name=M7 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -100 0 0 {name=l29 lab=ph4}
C {lab_pin.sym} 540 -100 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 540 -130 0 1 {name=l31 lab=rfx_p}
C {lab_pin.sym} 540 -70 0 1 {name=l32 lab=bq_n}
T {as M1} 590 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -100 0 0 {name=M8 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -100 0 0 {name=l33 lab=ph4}
C {lab_pin.sym} 800 -100 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 800 -130 0 1 {name=l35 lab=rfx_n}
C {lab_pin.sym} 800 -70 0 1 {name=l36 lab=bq_p}
T {as M1} 850 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=C1 model=cap_cmim w=75e-6 l=75e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 0 120 0 1 {name=l37 lab=bi_p}
C {lab_pin.sym} 0 180 0 1 {name=l38 lab=bi_n}
T {C_d 169 pF in 20 units of 75 x 75 um, half flipped} 30 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 150 0 0 {name=C2 model=cap_cmim w=75e-6 l=75e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 150 120 0 1 {name=l39 lab=bi_n}
C {lab_pin.sym} 150 180 0 1 {name=l40 lab=bi_p}
T {other half of C_d} 180 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 150 0 0 {name=C3 model=cap_cmim w=75e-6 l=75e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 400 120 0 1 {name=l41 lab=bq_p}
C {lab_pin.sym} 400 180 0 1 {name=l42 lab=bq_n}
T {C_d on Q, same array} 430 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 550 150 0 0 {name=C4 model=cap_cmim w=75e-6 l=75e-6 m=10 spiceprefix=X}
C {lab_pin.sym} 550 120 0 1 {name=l43 lab=bq_n}
C {lab_pin.sym} 550 180 0 1 {name=l44 lab=bq_p}
T {other half of C_d} 580 110 0 0 0.2 0.2 {}
