v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 1 {name=p1 lab=a}
C {ipin.sym} -400 40 0 1 {name=p2 lab=b}
C {ipin.sym} -400 80 0 1 {name=p3 lab=en}
C {opin.sym} -400 120 0 0 {name=p4 lab=ph}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
T {NAND3, non-overlap} -40 -320 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mnap l=0.13u w=7.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=nd}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {ratio to the stack sets the non-overlap} 90 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=Mnbp l=0.13u w=7.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=b}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=nd}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vdd}
T {matched to the a device} 90 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=Mnep l=0.13u w=7.5u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l9 lab=en}
C {lab_pin.sym} 20 290 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=nd}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vdd}
T {holds nd high while en is low} 90 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=Mnbn l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 580 0 0 {name=l13 lab=b}
C {lab_pin.sym} 20 550 0 1 {name=l14 lab=nd}
C {lab_pin.sym} 20 610 0 1 {name=l15 lab=nd_1}
C {lab_pin.sym} 20 580 0 1 {name=l16 lab=vss}
T {b starts the phase, so it sits next to the output} 90 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=Mnan l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 840 0 0 {name=l17 lab=a}
C {lab_pin.sym} 20 810 0 1 {name=l18 lab=nd_1}
C {lab_pin.sym} 20 870 0 1 {name=l19 lab=nd_2}
C {lab_pin.sym} 20 840 0 1 {name=l20 lab=vss}
T {stack of 3 delays the rising phase against the falling one} 90 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=Mnen l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l21 lab=en}
C {lab_pin.sym} 20 1070 0 1 {name=l22 lab=nd_2}
C {lab_pin.sym} 20 1130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l24 lab=vss}
T {static enable at the bottom of the stack} 90 1080 0 0 0.2 0.2 {}
T {Tapered driver} 660 -320 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=Md1p l=0.13u w=28.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -200 0 0 {name=l25 lab=nd}
C {lab_pin.sym} 720 -230 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 720 -170 0 1 {name=l27 lab=d1}
C {lab_pin.sym} 720 -200 0 1 {name=l28 lab=vdd}
T {2.8x nmos, a fast rising path keeps the gap between phases under 5% at slow_cold} 790 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 60 0 0 {name=Md1n l=0.13u w=10.2u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 60 0 0 {name=l29 lab=nd}
C {lab_pin.sym} 720 30 0 1 {name=l30 lab=d1}
C {lab_pin.sym} 720 90 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 60 0 1 {name=l32 lab=vss}
T {taper of about 3} 790 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 320 0 0 {name=Md2p l=0.13u w=73.15u ng=38 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 320 0 0 {name=l33 lab=d1}
C {lab_pin.sym} 720 290 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 720 350 0 1 {name=l35 lab=d2}
C {lab_pin.sym} 720 320 0 1 {name=l36 lab=vdd}
T {2x nmos, the phase falls a little later to close the gap} 790 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 580 0 0 {name=Md2n l=0.13u w=37.08u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 580 0 0 {name=l37 lab=d1}
C {lab_pin.sym} 720 550 0 1 {name=l38 lab=d2}
C {lab_pin.sym} 720 610 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 580 0 1 {name=l40 lab=vss}
T {taper of about 3.6 from d1} 790 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 840 0 0 {name=Md3p l=0.13u w=118u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 840 0 0 {name=l41 lab=d2}
C {lab_pin.sym} 720 810 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 720 870 0 1 {name=l43 lab=ph}
C {lab_pin.sym} 720 840 0 1 {name=l44 lab=vdd}
T {rise under 40 ps at ss, 85 C, 1.14 V into the same load, drawn} 790 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1100 0 0 {name=Md3n l=0.13u w=44u ng=22 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1100 0 0 {name=l45 lab=d2}
C {lab_pin.sym} 720 1070 0 1 {name=l46 lab=ph}
C {lab_pin.sym} 720 1130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 1100 0 1 {name=l48 lab=vss}
T {fall under 40 ps at ss, 85 C, 1.14 V into 4 switch gates, the core's phase wiring and the route, drawn} 790 1080 0 0 0.2 0.2 {}
