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
C {ipin.sym} -600 -40 0 0 {name=p13 lab=cd_trim0}
C {ipin.sym} -600 -10 0 0 {name=p14 lab=cd_trim1}
C {ipin.sym} -600 20 0 0 {name=p15 lab=cd_trim2}
C {iopin.sym} -600 50 0 0 {name=p16 lab=vss}
T {R_th = R_iso + R_sw + 23 ohm = 370 ohm per side, f_p = 1/(2 pi 4 R_th C_d) = 2.8 MHz at the nominal code} -600 -540 0 0 0.35 0.35 {}
T {Isolation} -340 -460 0 0 0.35 0.35 {}
C {sg13g2_pr/rsil.sym} -300 -300 0 0 {name=R1 w=2e-6 l=76e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -330 0 1 {name=l1 lab=rf_p}
C {lab_pin.sym} -300 -270 0 1 {name=l2 lab=rfx_p}
T {R_iso 266 ohm of rsil, most of R_th, so the bias can track it} -270 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -300 -100 0 0 {name=R2 w=2e-6 l=76e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -130 0 1 {name=l3 lab=rf_n}
C {lab_pin.sym} -300 -70 0 1 {name=l4 lab=rfx_n}
T {as R1} -270 -140 0 0 0.2 0.2 {}
T {Switches} -40 -460 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l5 lab=ph1}
C {lab_pin.sym} 20 -300 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 -330 0 1 {name=l7 lab=rfx_p}
C {lab_pin.sym} 20 -270 0 1 {name=l8 lab=bi_p}
T {R_sw 80 ohm at tt, 4 x 15 fF on rfx, rfx on the inner drain (even ng)} 70 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -300 0 0 {name=M2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -300 0 0 {name=l9 lab=ph1}
C {lab_pin.sym} 280 -300 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 280 -330 0 1 {name=l11 lab=rfx_n}
C {lab_pin.sym} 280 -270 0 1 {name=l12 lab=bi_n}
T {as M1} 330 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -300 0 0 {name=M3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -300 0 0 {name=l13 lab=ph3}
C {lab_pin.sym} 540 -300 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 540 -330 0 1 {name=l15 lab=rfx_p}
C {lab_pin.sym} 540 -270 0 1 {name=l16 lab=bi_n}
T {as M1} 590 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -300 0 0 {name=M4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -300 0 0 {name=l17 lab=ph3}
C {lab_pin.sym} 800 -300 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 800 -330 0 1 {name=l19 lab=rfx_n}
C {lab_pin.sym} 800 -270 0 1 {name=l20 lab=bi_p}
T {as M1} 850 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l21 lab=ph2}
C {lab_pin.sym} 20 -100 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 20 -130 0 1 {name=l23 lab=rfx_p}
C {lab_pin.sym} 20 -70 0 1 {name=l24 lab=bq_p}
T {as M1} 70 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -100 0 0 {name=M6 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -100 0 0 {name=l25 lab=ph2}
C {lab_pin.sym} 280 -100 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 280 -130 0 1 {name=l27 lab=rfx_n}
C {lab_pin.sym} 280 -70 0 1 {name=l28 lab=bq_n}
T {as M1} 330 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -100 0 0 {name=M7 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -100 0 0 {name=l29 lab=ph4}
C {lab_pin.sym} 540 -100 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 540 -130 0 1 {name=l31 lab=rfx_p}
C {lab_pin.sym} 540 -70 0 1 {name=l32 lab=bq_n}
T {as M1} 590 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -100 0 0 {name=M8 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 -100 0 0 {name=l33 lab=ph4}
C {lab_pin.sym} 800 -100 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 800 -130 0 1 {name=l35 lab=rfx_n}
C {lab_pin.sym} 800 -70 0 1 {name=l36 lab=bq_p}
T {as M1} 850 -140 0 0 0.2 0.2 {}
T {C_d, fixed part} -40 60 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=C1 model=cap_cmim w=29.2e-6 l=29.2e-6 m=12 spiceprefix=X}
C {lab_pin.sym} 0 120 0 1 {name=l37 lab=bi_p}
C {lab_pin.sym} 0 180 0 1 {name=l38 lab=bi_n}
T {0.8 of nominal C_d in 12 units of 29.2 x 29.2 um} 30 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 150 0 0 {name=C2 model=cap_cmim w=29.2e-6 l=29.2e-6 m=12 spiceprefix=X}
C {lab_pin.sym} 260 120 0 1 {name=l39 lab=bi_n}
C {lab_pin.sym} 260 180 0 1 {name=l40 lab=bi_p}
T {flipped half, equal bottom plate on both nodes} 290 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 150 0 0 {name=C3 model=cap_cmim w=29.2e-6 l=29.2e-6 m=12 spiceprefix=X}
C {lab_pin.sym} 520 120 0 1 {name=l41 lab=bq_p}
C {lab_pin.sym} 520 180 0 1 {name=l42 lab=bq_n}
T {as C1 on Q} 550 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 150 0 0 {name=C4 model=cap_cmim w=29.2e-6 l=29.2e-6 m=12 spiceprefix=X}
C {lab_pin.sym} 780 120 0 1 {name=l43 lab=bq_n}
C {lab_pin.sym} 780 180 0 1 {name=l44 lab=bq_p}
T {as C2 on Q} 810 110 0 0 0.2 0.2 {}
T {C_d trim, 1, 2 and 4 units per half} -40 300 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=CTI0a model=cap_cmim w=29.2e-6 l=29.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 390 0 1 {name=l45 lab=bi_p}
C {lab_pin.sym} 0 450 0 1 {name=l46 lab=i0a}
T {one unit, step 0.067 of nominal} 30 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 420 0 0 {name=MTI0a l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 420 0 0 {name=l47 lab=cd_trim0}
C {lab_pin.sym} 280 420 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 280 390 0 1 {name=l49 lab=i0a}
C {lab_pin.sym} 280 450 0 1 {name=l50 lab=bi_n}
T {R_on C under 1 ns at slow_cold, bottom plate on the inner drain} 330 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 420 0 0 {name=CTI1a model=cap_cmim w=29.2e-6 l=29.2e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 520 390 0 1 {name=l51 lab=bi_p}
C {lab_pin.sym} 520 450 0 1 {name=l52 lab=i1a}
T {two units} 550 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 420 0 0 {name=MTI1a l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 420 0 0 {name=l53 lab=cd_trim1}
C {lab_pin.sym} 800 420 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 800 390 0 1 {name=l55 lab=i1a}
C {lab_pin.sym} 800 450 0 1 {name=l56 lab=bi_n}
T {twice the width for twice the units} 850 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 420 0 0 {name=CTI2a model=cap_cmim w=29.2e-6 l=29.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1040 390 0 1 {name=l57 lab=bi_p}
C {lab_pin.sym} 1040 450 0 1 {name=l58 lab=i2a}
T {four units, top code 1.27 of nominal} 1070 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 420 0 0 {name=MTI2a l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 420 0 0 {name=l59 lab=cd_trim2}
C {lab_pin.sym} 1320 420 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1320 390 0 1 {name=l61 lab=i2a}
C {lab_pin.sym} 1320 450 0 1 {name=l62 lab=bi_n}
T {four times, about 170 ohm against 5.4 pF at slow_cold} 1370 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 640 0 0 {name=CTI0b model=cap_cmim w=29.2e-6 l=29.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 610 0 1 {name=l63 lab=bi_n}
C {lab_pin.sym} 0 670 0 1 {name=l64 lab=i0b}
T {as the I unit above} 30 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 640 0 0 {name=MTI0b l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 640 0 0 {name=l65 lab=cd_trim0}
C {lab_pin.sym} 280 640 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 280 610 0 1 {name=l67 lab=i0b}
C {lab_pin.sym} 280 670 0 1 {name=l68 lab=bi_p}
T {as above} 330 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 640 0 0 {name=CTI1b model=cap_cmim w=29.2e-6 l=29.2e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 520 610 0 1 {name=l69 lab=bi_n}
C {lab_pin.sym} 520 670 0 1 {name=l70 lab=i1b}
T {as the I unit above} 550 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 640 0 0 {name=MTI1b l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 640 0 0 {name=l71 lab=cd_trim1}
C {lab_pin.sym} 800 640 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 800 610 0 1 {name=l73 lab=i1b}
C {lab_pin.sym} 800 670 0 1 {name=l74 lab=bi_p}
T {as above} 850 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 640 0 0 {name=CTI2b model=cap_cmim w=29.2e-6 l=29.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1040 610 0 1 {name=l75 lab=bi_n}
C {lab_pin.sym} 1040 670 0 1 {name=l76 lab=i2b}
T {as the I unit above} 1070 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 640 0 0 {name=MTI2b l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 640 0 0 {name=l77 lab=cd_trim2}
C {lab_pin.sym} 1320 640 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1320 610 0 1 {name=l79 lab=i2b}
C {lab_pin.sym} 1320 670 0 1 {name=l80 lab=bi_p}
T {as above} 1370 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 860 0 0 {name=CTQ0a model=cap_cmim w=29.2e-6 l=29.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 830 0 1 {name=l81 lab=bq_p}
C {lab_pin.sym} 0 890 0 1 {name=l82 lab=q0a}
T {as the I unit above} 30 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 860 0 0 {name=MTQ0a l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 860 0 0 {name=l83 lab=cd_trim0}
C {lab_pin.sym} 280 860 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 280 830 0 1 {name=l85 lab=q0a}
C {lab_pin.sym} 280 890 0 1 {name=l86 lab=bq_n}
T {as above} 330 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 860 0 0 {name=CTQ1a model=cap_cmim w=29.2e-6 l=29.2e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 520 830 0 1 {name=l87 lab=bq_p}
C {lab_pin.sym} 520 890 0 1 {name=l88 lab=q1a}
T {as the I unit above} 550 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 860 0 0 {name=MTQ1a l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 860 0 0 {name=l89 lab=cd_trim1}
C {lab_pin.sym} 800 860 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 800 830 0 1 {name=l91 lab=q1a}
C {lab_pin.sym} 800 890 0 1 {name=l92 lab=bq_n}
T {as above} 850 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 860 0 0 {name=CTQ2a model=cap_cmim w=29.2e-6 l=29.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1040 830 0 1 {name=l93 lab=bq_p}
C {lab_pin.sym} 1040 890 0 1 {name=l94 lab=q2a}
T {as the I unit above} 1070 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 860 0 0 {name=MTQ2a l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 860 0 0 {name=l95 lab=cd_trim2}
C {lab_pin.sym} 1320 860 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1320 830 0 1 {name=l97 lab=q2a}
C {lab_pin.sym} 1320 890 0 1 {name=l98 lab=bq_n}
T {as above} 1370 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1080 0 0 {name=CTQ0b model=cap_cmim w=29.2e-6 l=29.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1050 0 1 {name=l99 lab=bq_n}
C {lab_pin.sym} 0 1110 0 1 {name=l100 lab=q0b}
T {as the I unit above} 30 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1080 0 0 {name=MTQ0b l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1080 0 0 {name=l101 lab=cd_trim0}
C {lab_pin.sym} 280 1080 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 280 1050 0 1 {name=l103 lab=q0b}
C {lab_pin.sym} 280 1110 0 1 {name=l104 lab=bq_p}
T {as above} 330 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1080 0 0 {name=CTQ1b model=cap_cmim w=29.2e-6 l=29.2e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 520 1050 0 1 {name=l105 lab=bq_n}
C {lab_pin.sym} 520 1110 0 1 {name=l106 lab=q1b}
T {as the I unit above} 550 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1080 0 0 {name=MTQ1b l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 760 1080 0 0 {name=l107 lab=cd_trim1}
C {lab_pin.sym} 800 1080 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 800 1050 0 1 {name=l109 lab=q1b}
C {lab_pin.sym} 800 1110 0 1 {name=l110 lab=bq_p}
T {as above} 850 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 1080 0 0 {name=CTQ2b model=cap_cmim w=29.2e-6 l=29.2e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1040 1050 0 1 {name=l111 lab=bq_n}
C {lab_pin.sym} 1040 1110 0 1 {name=l112 lab=q2b}
T {as the I unit above} 1070 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 1080 0 0 {name=MTQ2b l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1080 0 0 {name=l113 lab=cd_trim2}
C {lab_pin.sym} 1320 1080 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1320 1050 0 1 {name=l115 lab=q2b}
C {lab_pin.sym} 1320 1110 0 1 {name=l116 lab=bq_p}
T {as above} 1370 1040 0 0 0.2 0.2 {}
