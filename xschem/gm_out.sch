v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -600 0 0 {name=p1 lab=ina_p}
C {ipin.sym} -700 -570 0 0 {name=p2 lab=ina_n}
C {ipin.sym} -700 -540 0 0 {name=p3 lab=inb_p}
C {ipin.sym} -700 -510 0 0 {name=p4 lab=inb_n}
C {opin.sym} -700 -480 0 0 {name=p5 lab=out_p}
C {opin.sym} -700 -450 0 0 {name=p6 lab=out_n}
C {ipin.sym} -700 -420 0 0 {name=p7 lab=nbias}
C {ipin.sym} -700 -330 0 0 {name=p10 lab=en_bias}
C {iopin.sym} -700 -390 0 0 {name=p8 lab=vdd}
C {iopin.sym} -700 -360 0 0 {name=p9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 -500 0 0 {name=CN1a model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -400 -530 0 1 {name=l1 lab=ina_p}
C {lab_pin.sym} -400 -470 0 1 {name=l2 lab=gn1a}
T {0.49 pF, 20 x Cgs, bottom plate on the gate} -370 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -250 -500 0 0 {name=CP1a model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -250 -530 0 1 {name=l3 lab=ina_p}
C {lab_pin.sym} -250 -470 0 1 {name=l4 lab=gp1a}
T {as CN1a} -220 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 -500 0 0 {name=CN1b model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -100 -530 0 1 {name=l5 lab=inb_p}
C {lab_pin.sym} -100 -470 0 1 {name=l6 lab=gn1b}
T {as CN1a} -70 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 50 -500 0 0 {name=CP1b model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 50 -530 0 1 {name=l7 lab=inb_p}
C {lab_pin.sym} 50 -470 0 1 {name=l8 lab=gp1b}
T {as CN1a} 80 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -400 -650 0 0 {name=RN1a w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -680 0 1 {name=l9 lab=vbn}
C {lab_pin.sym} -400 -620 0 1 {name=l10 lab=gn1a}
T {54 kOhm, corner 6 MHz with CN} -370 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -250 -650 0 0 {name=RP1a w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -250 -680 0 1 {name=l11 lab=vbp}
C {lab_pin.sym} -250 -620 0 1 {name=l12 lab=gp1a}
T {as RN1a} -220 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -100 -650 0 0 {name=RN1b w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -680 0 1 {name=l13 lab=vbn}
C {lab_pin.sym} -100 -620 0 1 {name=l14 lab=gn1b}
T {as RN1a} -70 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 50 -650 0 0 {name=RP1b w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 50 -680 0 1 {name=l15 lab=vbp}
C {lab_pin.sym} 50 -620 0 1 {name=l16 lab=gp1b}
T {as RN1a} 80 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=MP1a l=0.13u w=28u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -420 -300 0 0 {name=l17 lab=gp1a}
C {lab_pin.sym} -380 -300 0 1 {name=l18 lab=tp1}
C {lab_pin.sym} -380 -330 0 1 {name=l19 lab=tp1}
C {lab_pin.sym} -380 -270 0 1 {name=l20 lab=xn}
T {gm 4.1 mS at 0.58 mA, 3.5 um fingers} -330 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -150 0 0 {name=MN1a l=0.16u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -420 -150 0 0 {name=l21 lab=gn1a}
C {lab_pin.sym} -380 -150 0 1 {name=l22 lab=vss}
C {lab_pin.sym} -380 -180 0 1 {name=l23 lab=xn}
C {lab_pin.sym} -380 -120 0 1 {name=l24 lab=tn1}
T {gm 5.4 mS at 0.58 mA, 3 um fingers, L 0.16 um halves the L mismatch leak} -330 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -300 0 0 {name=MP1b l=0.13u w=28u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -120 -300 0 0 {name=l25 lab=gp1b}
C {lab_pin.sym} -80 -300 0 1 {name=l26 lab=tp1}
C {lab_pin.sym} -80 -330 0 1 {name=l27 lab=tp1}
C {lab_pin.sym} -80 -270 0 1 {name=l28 lab=xp}
T {as MP1a} -30 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -150 0 0 {name=MN1b l=0.16u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -120 -150 0 0 {name=l29 lab=gn1b}
C {lab_pin.sym} -80 -150 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -80 -180 0 1 {name=l31 lab=xp}
C {lab_pin.sym} -80 -120 0 1 {name=l32 lab=tn1}
T {as MN1a} -30 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=DP1a l=0.13u w=27.72u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l33 lab=gp1a}
C {lab_pin.sym} 220 -300 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 220 -330 0 1 {name=l35 lab=xp}
C {lab_pin.sym} 220 -270 0 1 {name=l36 lab=xp}
T {0.99 x MP, D=S, Miller cancellation} 270 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -150 0 0 {name=DN1a l=0.16u w=23.76u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -150 0 0 {name=l37 lab=gn1a}
C {lab_pin.sym} 220 -150 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 220 -180 0 1 {name=l39 lab=xp}
C {lab_pin.sym} 220 -120 0 1 {name=l40 lab=xp}
T {0.99 x MN, D=S, Miller cancellation} 270 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=DP1b l=0.13u w=27.72u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -300 0 0 {name=l41 lab=gp1b}
C {lab_pin.sym} 520 -300 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 520 -330 0 1 {name=l43 lab=xn}
C {lab_pin.sym} 520 -270 0 1 {name=l44 lab=xn}
T {as DP1a} 570 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -150 0 0 {name=DN1b l=0.16u w=23.76u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -150 0 0 {name=l45 lab=gn1b}
C {lab_pin.sym} 520 -150 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 520 -180 0 1 {name=l47 lab=xn}
C {lab_pin.sym} 520 -120 0 1 {name=l48 lab=xn}
T {as DN1a} 570 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 20 0 0 {name=MNT1 l=1u w=272.8u ng=124 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -270 20 0 0 {name=l49 lab=nbias}
C {lab_pin.sym} -230 20 0 1 {name=l50 lab=vss}
C {lab_pin.sym} -230 -10 0 1 {name=l51 lab=tn1}
C {lab_pin.sym} -230 50 0 1 {name=l52 lab=vss}
T {1.27 mA, 136 x nbias, 2.2 um fingers; 10% over the first cut so the drawn stage keeps 0 dB of gain at fast_hot} -180 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -250 -420 0 0 {name=MPT1 l=0.25u w=231u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -270 -420 0 0 {name=l53 lab=pb}
C {lab_pin.sym} -230 -420 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} -230 -450 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} -230 -390 0 1 {name=l56 lab=tp1}
T {1.07 mA, 115 x MPD, short and narrow to keep tp1 light} -180 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 50 -420 0 0 {name=MTR1 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 30 -420 0 0 {name=l57 lab=cm}
C {lab_pin.sym} 70 -420 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 70 -450 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 70 -390 0 1 {name=l60 lab=tp1}
T {common-mode trim, supplies the rest} 120 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -500 0 0 {name=CN2a model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -530 0 1 {name=l61 lab=ina_n}
C {lab_pin.sym} 900 -470 0 1 {name=l62 lab=gn2a}
T {as CN1a} 930 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 -500 0 0 {name=CP2a model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -530 0 1 {name=l63 lab=ina_n}
C {lab_pin.sym} 1050 -470 0 1 {name=l64 lab=gp2a}
T {as CN1a} 1080 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -500 0 0 {name=CN2b model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -530 0 1 {name=l65 lab=inb_n}
C {lab_pin.sym} 1200 -470 0 1 {name=l66 lab=gn2b}
T {as CN1a} 1230 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1350 -500 0 0 {name=CP2b model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 -530 0 1 {name=l67 lab=inb_n}
C {lab_pin.sym} 1350 -470 0 1 {name=l68 lab=gp2b}
T {as CN1a} 1380 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 -650 0 0 {name=RN2a w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -680 0 1 {name=l69 lab=vbn}
C {lab_pin.sym} 900 -620 0 1 {name=l70 lab=gn2a}
T {as RN1a} 930 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1050 -650 0 0 {name=RP2a w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 -680 0 1 {name=l71 lab=vbp}
C {lab_pin.sym} 1050 -620 0 1 {name=l72 lab=gp2a}
T {as RN1a} 1080 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 -650 0 0 {name=RN2b w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -680 0 1 {name=l73 lab=vbn}
C {lab_pin.sym} 1200 -620 0 1 {name=l74 lab=gn2b}
T {as RN1a} 1230 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1350 -650 0 0 {name=RP2b w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 -680 0 1 {name=l75 lab=vbp}
C {lab_pin.sym} 1350 -620 0 1 {name=l76 lab=gp2b}
T {as RN1a} 1380 -690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MP2a l=0.13u w=28u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l77 lab=gp2a}
C {lab_pin.sym} 920 -300 0 1 {name=l78 lab=tp2}
C {lab_pin.sym} 920 -330 0 1 {name=l79 lab=tp2}
C {lab_pin.sym} 920 -270 0 1 {name=l80 lab=xp}
T {as MP1a} 970 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -150 0 0 {name=MN2a l=0.16u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -150 0 0 {name=l81 lab=gn2a}
C {lab_pin.sym} 920 -150 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 920 -180 0 1 {name=l83 lab=xp}
C {lab_pin.sym} 920 -120 0 1 {name=l84 lab=tn2}
T {as MN1a} 970 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=MP2b l=0.13u w=28u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l85 lab=gp2b}
C {lab_pin.sym} 1220 -300 0 1 {name=l86 lab=tp2}
C {lab_pin.sym} 1220 -330 0 1 {name=l87 lab=tp2}
C {lab_pin.sym} 1220 -270 0 1 {name=l88 lab=xn}
T {as MP1a} 1270 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=MN2b l=0.16u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -150 0 0 {name=l89 lab=gn2b}
C {lab_pin.sym} 1220 -150 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1220 -180 0 1 {name=l91 lab=xn}
C {lab_pin.sym} 1220 -120 0 1 {name=l92 lab=tn2}
T {as MN1a} 1270 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=DP2a l=0.13u w=27.72u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=l93 lab=gp2a}
C {lab_pin.sym} 1520 -300 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 1520 -330 0 1 {name=l95 lab=xn}
C {lab_pin.sym} 1520 -270 0 1 {name=l96 lab=xn}
T {as DP1a} 1570 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -150 0 0 {name=DN2a l=0.16u w=23.76u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -150 0 0 {name=l97 lab=gn2a}
C {lab_pin.sym} 1520 -150 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1520 -180 0 1 {name=l99 lab=xn}
C {lab_pin.sym} 1520 -120 0 1 {name=l100 lab=xn}
T {as DN1a} 1570 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -300 0 0 {name=DP2b l=0.13u w=27.72u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -300 0 0 {name=l101 lab=gp2b}
C {lab_pin.sym} 1820 -300 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1820 -330 0 1 {name=l103 lab=xp}
C {lab_pin.sym} 1820 -270 0 1 {name=l104 lab=xp}
T {as DP1a} 1870 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -150 0 0 {name=DN2b l=0.16u w=23.76u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -150 0 0 {name=l105 lab=gn2b}
C {lab_pin.sym} 1820 -150 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1820 -180 0 1 {name=l107 lab=xp}
C {lab_pin.sym} 1820 -120 0 1 {name=l108 lab=xp}
T {as DN1a} 1870 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 20 0 0 {name=MNT2 l=1u w=272.8u ng=124 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1030 20 0 0 {name=l109 lab=nbias}
C {lab_pin.sym} 1070 20 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1070 -10 0 1 {name=l111 lab=tn2}
C {lab_pin.sym} 1070 50 0 1 {name=l112 lab=vss}
T {as MNT1} 1120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -420 0 0 {name=MPT2 l=0.25u w=231u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1030 -420 0 0 {name=l113 lab=pb}
C {lab_pin.sym} 1070 -420 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 1070 -450 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 1070 -390 0 1 {name=l116 lab=tp2}
T {as MPT1} 1120 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 -420 0 0 {name=MTR2 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1330 -420 0 0 {name=l117 lab=cm}
C {lab_pin.sym} 1370 -420 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 1370 -450 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1370 -390 0 1 {name=l120 lab=tp2}
T {as MTR1} 1420 -460 0 0 0.2 0.2 {}
T {xp - xn follows (ina_p - inb_p) - (ina_n - inb_n)} -400 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 350 0 0 {name=RLP w=1e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 320 0 1 {name=l121 lab=xp}
C {lab_pin.sym} -400 380 0 1 {name=l122 lab=cm}
T {21 kOhm, senses the output common mode for both trims} -370 310 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -250 350 0 0 {name=RLN w=1e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -250 320 0 1 {name=l123 lab=xn}
C {lab_pin.sym} -250 380 0 1 {name=l124 lab=cm}
T {as RLP} -220 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 350 0 0 {name=COP model=cap_cmim w=28.85e-6 l=28.85e-6 m=4 spiceprefix=X}
C {lab_pin.sym} -100 320 0 1 {name=l125 lab=xp}
C {lab_pin.sym} -100 380 0 1 {name=l126 lab=out_p}
T {5 pF to the LNTA input, in four units because the drawn cap_cmim stops at 30 um} -70 310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 50 350 0 0 {name=CON model=cap_cmim w=28.85e-6 l=28.85e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 50 320 0 1 {name=l127 lab=xn}
C {lab_pin.sym} 50 380 0 1 {name=l128 lab=out_n}
T {as COP} 80 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 550 0 0 {name=MR1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 550 0 0 {name=l129 lab=nbias}
C {lab_pin.sym} 420 550 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 420 520 0 1 {name=l131 lab=pb}
C {lab_pin.sym} 420 580 0 1 {name=l132 lab=vss}
T {10 uA, 1 x nbias} 470 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPD l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l133 lab=pb}
C {lab_pin.sym} 420 400 0 1 {name=l134 lab=vdd}
C {lab_pin.sym} 420 370 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 420 430 0 1 {name=l136 lab=pb}
T {unit of MPT} 470 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 400 0 0 {name=CPB l=8u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 530 400 0 0 {name=l1001 lab=pb}
C {lab_pin.sym} 570 370 0 1 {name=l1002 lab=vdd}
C {lab_pin.sym} 570 430 0 1 {name=l1003 lab=vdd}
C {lab_pin.sym} 570 400 0 1 {name=l1004 lab=vdd}
T {about 4 pF of MOS gate, holds pb against tail Cgd} 620 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 550 0 0 {name=CNB l=8u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 530 550 0 0 {name=l1005 lab=nbias}
C {lab_pin.sym} 570 520 0 1 {name=l1006 lab=vss}
C {lab_pin.sym} 570 580 0 1 {name=l1007 lab=vss}
C {lab_pin.sym} 570 550 0 1 {name=l1008 lab=vss}
T {about 4 pF of MOS gate, holds nbias against tail Cgd} 620 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MR2 l=0.25u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l141 lab=pb}
C {lab_pin.sym} 820 400 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 820 370 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 820 430 0 1 {name=l144 lab=vbn}
T {30 uA, 3 x MPD} 870 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 550 0 0 {name=MRN l=0.16u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 550 0 0 {name=l145 lab=vbn}
C {lab_pin.sym} 820 550 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 820 520 0 1 {name=l147 lab=vbn}
C {lab_pin.sym} 820 580 0 1 {name=l148 lab=sbn}
T {MN density, 1/20 width} 870 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 820 700 0 0 {name=RSN w=1e-6 l=32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 820 670 0 1 {name=l149 lab=sbn}
C {lab_pin.sym} 820 730 0 1 {name=l150 lab=vss}
T {8.3 kOhm, puts tn near 0.25 V} 850 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 400 0 0 {name=CBN l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 400 0 0 {name=l1009 lab=vbn}
C {lab_pin.sym} 970 370 0 1 {name=l1010 lab=vss}
C {lab_pin.sym} 970 430 0 1 {name=l1011 lab=vss}
C {lab_pin.sym} 970 400 0 1 {name=l1012 lab=vss}
T {about 0.8 pF of MOS gate, quiet gate bias} 1020 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MRP l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l153 lab=vbp}
C {lab_pin.sym} 1220 400 0 1 {name=l154 lab=sbp}
C {lab_pin.sym} 1220 370 0 1 {name=l155 lab=sbp}
C {lab_pin.sym} 1220 430 0 1 {name=l156 lab=vbp}
T {MP density, 1/19 width} 1270 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 550 0 0 {name=MR3 l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 550 0 0 {name=l157 lab=nbias}
C {lab_pin.sym} 1220 550 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1220 520 0 1 {name=l159 lab=vbp}
C {lab_pin.sym} 1220 580 0 1 {name=l160 lab=vss}
T {30 uA, 3 x nbias} 1270 510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 250 0 0 {name=RSP w=1e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1220 220 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1220 280 0 1 {name=l162 lab=sbp}
T {10.4 kOhm, gives the PMOS tail 0.26 V} 1250 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 400 0 0 {name=CBP l=8u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1330 400 0 0 {name=l1013 lab=vbp}
C {lab_pin.sym} 1370 370 0 1 {name=l1014 lab=vss}
C {lab_pin.sym} 1370 430 0 1 {name=l1015 lab=vss}
C {lab_pin.sym} 1370 400 0 1 {name=l1016 lab=vss}
T {about 0.8 pF of MOS gate, quiet gate bias} 1420 360 0 0 0.2 0.2 {}
T {Power-down} 400 700 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MPOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 800 0 0 {name=l1101 lab=en_bias}
C {lab_pin.sym} 420 770 0 1 {name=l1102 lab=vdd}
C {lab_pin.sym} 420 830 0 1 {name=l1103 lab=pb}
C {lab_pin.sym} 420 800 0 1 {name=l1104 lab=vdd}
T {holds pb at vdd while disabled, so the 115:1 tail mirrors can't multiply the leakage of MR1} 490 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 950 0 0 {name=MIP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 950 0 0 {name=l1105 lab=en_bias}
C {lab_pin.sym} 420 920 0 1 {name=l1106 lab=vdd}
C {lab_pin.sym} 420 980 0 1 {name=l1107 lab=enb}
C {lab_pin.sym} 420 950 0 1 {name=l1108 lab=vdd}
T {logic inverter} 490 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MIN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1100 0 0 {name=l1109 lab=en_bias}
C {lab_pin.sym} 420 1070 0 1 {name=l1110 lab=enb}
C {lab_pin.sym} 420 1130 0 1 {name=l1111 lab=vss}
C {lab_pin.sym} 420 1100 0 1 {name=l1112 lab=vss}
T {logic inverter} 490 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1250 0 0 {name=MNOFF l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1250 0 0 {name=l1113 lab=enb}
C {lab_pin.sym} 420 1220 0 1 {name=l1114 lab=vbn}
C {lab_pin.sym} 420 1280 0 1 {name=l1115 lab=vss}
C {lab_pin.sym} 420 1250 0 1 {name=l1116 lab=vss}
T {pulls the nmos input bias to vss while disabled; left floating it settles near 70 mV at fast_hot and the input pairs leak through the off tails} 490 1230 0 0 0.2 0.2 {}
