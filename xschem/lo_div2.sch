v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 1 {name=p1 lab=clk_p}
C {ipin.sym} -400 40 0 1 {name=p2 lab=clk_n}
C {opin.sym} -400 80 0 0 {name=p3 lab=i}
C {opin.sym} -400 120 0 0 {name=p4 lab=ib}
C {opin.sym} -400 160 0 0 {name=p5 lab=q}
C {opin.sym} -400 200 0 0 {name=p6 lab=qb}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {Clock receivers} -40 -320 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=Mrxpp l=0.13u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=clk_p}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=ckn}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {2x nmos for a centred trip point} 90 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Mrxpn l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l5 lab=clk_p}
C {lab_pin.sym} 20 30 0 1 {name=l6 lab=ckn}
C {lab_pin.sym} 20 90 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
T {drives 2 nmos and 2 pmos clock gates} 90 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=Mrxnp l=0.13u w=12u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 320 0 0 {name=l9 lab=clk_n}
C {lab_pin.sym} 20 290 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=ckp}
C {lab_pin.sym} 20 320 0 1 {name=l12 lab=vdd}
T {2x nmos for a centred trip point} 90 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=Mrxnn l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 580 0 0 {name=l13 lab=clk_n}
C {lab_pin.sym} 20 550 0 1 {name=l14 lab=ckp}
C {lab_pin.sym} 20 610 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 580 0 1 {name=l16 lab=vss}
T {same as the clk_p receiver} 90 560 0 0 0.2 0.2 {}
T {Master latch, open while ckp is high} 660 -320 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=Mmqpd l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -200 0 0 {name=l17 lab=sq}
C {lab_pin.sym} 720 -230 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 720 -170 0 1 {name=l19 lab=mq_pu}
C {lab_pin.sym} 720 -200 0 1 {name=l20 lab=vdd}
T {doubled for the drawn wiring, toggles to 2.9 GHz at slow_cold extracted} 790 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 60 0 0 {name=Mmqpc l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 60 0 0 {name=l21 lab=ckn}
C {lab_pin.sym} 720 30 0 1 {name=l22 lab=mq_pu}
C {lab_pin.sym} 720 90 0 1 {name=l23 lab=mq}
C {lab_pin.sym} 720 60 0 1 {name=l24 lab=vdd}
T {clock device next to the output, 2x nmos for equal edges} 790 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 320 0 0 {name=Mmqnc l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 320 0 0 {name=l25 lab=ckp}
C {lab_pin.sym} 720 290 0 1 {name=l26 lab=mq}
C {lab_pin.sym} 720 350 0 1 {name=l27 lab=mq_pd}
C {lab_pin.sym} 720 320 0 1 {name=l28 lab=vss}
T {clock device next to the output} 790 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 580 0 0 {name=Mmqnd l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 580 0 0 {name=l29 lab=sq}
C {lab_pin.sym} 720 550 0 1 {name=l30 lab=mq_pd}
C {lab_pin.sym} 720 610 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 720 580 0 1 {name=l32 lab=vss}
T {doubled for the drawn wiring, toggles to 2.9 GHz at slow_cold extracted} 790 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 840 0 0 {name=Mmqbpd l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 840 0 0 {name=l33 lab=sqb}
C {lab_pin.sym} 720 810 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 720 870 0 1 {name=l35 lab=mqb_pu}
C {lab_pin.sym} 720 840 0 1 {name=l36 lab=vdd}
T {matched to the mq side} 790 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1100 0 0 {name=Mmqbpc l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1100 0 0 {name=l37 lab=ckn}
C {lab_pin.sym} 720 1070 0 1 {name=l38 lab=mqb_pu}
C {lab_pin.sym} 720 1130 0 1 {name=l39 lab=mqb}
C {lab_pin.sym} 720 1100 0 1 {name=l40 lab=vdd}
T {clock device next to the output, 2x nmos for equal edges} 790 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1360 0 0 {name=Mmqbnc l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1360 0 0 {name=l41 lab=ckp}
C {lab_pin.sym} 720 1330 0 1 {name=l42 lab=mqb}
C {lab_pin.sym} 720 1390 0 1 {name=l43 lab=mqb_pd}
C {lab_pin.sym} 720 1360 0 1 {name=l44 lab=vss}
T {clock device next to the output} 790 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1620 0 0 {name=Mmqbnd l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1620 0 0 {name=l45 lab=sqb}
C {lab_pin.sym} 720 1590 0 1 {name=l46 lab=mqb_pd}
C {lab_pin.sym} 720 1650 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 1620 0 1 {name=l48 lab=vss}
T {matched to the mq side} 790 1600 0 0 0.2 0.2 {}
T {Master keeper} 1360 -320 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=Mkmqp l=0.13u w=1.92u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -200 0 0 {name=l49 lab=mqb}
C {lab_pin.sym} 1420 -230 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1420 -170 0 1 {name=l51 lab=mq}
C {lab_pin.sym} 1420 -200 0 1 {name=l52 lab=vdd}
T {20% wider than its twin, so power-up never rests in the symmetric state} 1490 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 60 0 0 {name=Mkmqn l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 60 0 0 {name=l53 lab=mqb}
C {lab_pin.sym} 1420 30 0 1 {name=l54 lab=mq}
C {lab_pin.sym} 1420 90 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1420 60 0 1 {name=l56 lab=vss}
T {weak, loses to the clocked inverter} 1490 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 320 0 0 {name=Mkmqbp l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 320 0 0 {name=l57 lab=mq}
C {lab_pin.sym} 1420 290 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 1420 350 0 1 {name=l59 lab=mqb}
C {lab_pin.sym} 1420 320 0 1 {name=l60 lab=vdd}
T {weak, loses to the clocked inverter} 1490 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 580 0 0 {name=Mkmqbn l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 580 0 0 {name=l61 lab=mq}
C {lab_pin.sym} 1420 550 0 1 {name=l62 lab=mqb}
C {lab_pin.sym} 1420 610 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1420 580 0 1 {name=l64 lab=vss}
T {weak, loses to the clocked inverter} 1490 560 0 0 0.2 0.2 {}
T {Slave latch, open while ckn is high} 2060 -320 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -200 0 0 {name=Msqpd l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -200 0 0 {name=l65 lab=mqb}
C {lab_pin.sym} 2120 -230 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 2120 -170 0 1 {name=l67 lab=sq_pu}
C {lab_pin.sym} 2120 -200 0 1 {name=l68 lab=vdd}
T {matched to the master} 2190 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 60 0 0 {name=Msqpc l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 60 0 0 {name=l69 lab=ckp}
C {lab_pin.sym} 2120 30 0 1 {name=l70 lab=sq_pu}
C {lab_pin.sym} 2120 90 0 1 {name=l71 lab=sq}
C {lab_pin.sym} 2120 60 0 1 {name=l72 lab=vdd}
T {clock device next to the output, 2x nmos for equal edges} 2190 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 320 0 0 {name=Msqnc l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 320 0 0 {name=l73 lab=ckn}
C {lab_pin.sym} 2120 290 0 1 {name=l74 lab=sq}
C {lab_pin.sym} 2120 350 0 1 {name=l75 lab=sq_pd}
C {lab_pin.sym} 2120 320 0 1 {name=l76 lab=vss}
T {clock device next to the output} 2190 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 580 0 0 {name=Msqnd l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 580 0 0 {name=l77 lab=mqb}
C {lab_pin.sym} 2120 550 0 1 {name=l78 lab=sq_pd}
C {lab_pin.sym} 2120 610 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2120 580 0 1 {name=l80 lab=vss}
T {matched to the master} 2190 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 840 0 0 {name=Msqbpd l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 840 0 0 {name=l81 lab=mq}
C {lab_pin.sym} 2120 810 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 2120 870 0 1 {name=l83 lab=sqb_pu}
C {lab_pin.sym} 2120 840 0 1 {name=l84 lab=vdd}
T {matched to the master} 2190 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1100 0 0 {name=Msqbpc l=0.13u w=10u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1100 0 0 {name=l85 lab=ckp}
C {lab_pin.sym} 2120 1070 0 1 {name=l86 lab=sqb_pu}
C {lab_pin.sym} 2120 1130 0 1 {name=l87 lab=sqb}
C {lab_pin.sym} 2120 1100 0 1 {name=l88 lab=vdd}
T {clock device next to the output, 2x nmos for equal edges} 2190 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1360 0 0 {name=Msqbnc l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1360 0 0 {name=l89 lab=ckn}
C {lab_pin.sym} 2120 1330 0 1 {name=l90 lab=sqb}
C {lab_pin.sym} 2120 1390 0 1 {name=l91 lab=sqb_pd}
C {lab_pin.sym} 2120 1360 0 1 {name=l92 lab=vss}
T {clock device next to the output} 2190 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1620 0 0 {name=Msqbnd l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1620 0 0 {name=l93 lab=mq}
C {lab_pin.sym} 2120 1590 0 1 {name=l94 lab=sqb_pd}
C {lab_pin.sym} 2120 1650 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2120 1620 0 1 {name=l96 lab=vss}
T {matched to the master} 2190 1600 0 0 0.2 0.2 {}
T {Slave keeper} 2760 -320 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=Mksqp l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -200 0 0 {name=l97 lab=sqb}
C {lab_pin.sym} 2820 -230 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 2820 -170 0 1 {name=l99 lab=sq}
C {lab_pin.sym} 2820 -200 0 1 {name=l100 lab=vdd}
T {weak, loses to the clocked inverter} 2890 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 60 0 0 {name=Mksqn l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 60 0 0 {name=l101 lab=sqb}
C {lab_pin.sym} 2820 30 0 1 {name=l102 lab=sq}
C {lab_pin.sym} 2820 90 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2820 60 0 1 {name=l104 lab=vss}
T {weak, loses to the clocked inverter} 2890 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 320 0 0 {name=Mksqbp l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 320 0 0 {name=l105 lab=sq}
C {lab_pin.sym} 2820 290 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 2820 350 0 1 {name=l107 lab=sqb}
C {lab_pin.sym} 2820 320 0 1 {name=l108 lab=vdd}
T {weak, loses to the clocked inverter} 2890 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 580 0 0 {name=Mksqbn l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 580 0 0 {name=l109 lab=sq}
C {lab_pin.sym} 2820 550 0 1 {name=l110 lab=sqb}
C {lab_pin.sym} 2820 610 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 2820 580 0 1 {name=l112 lab=vss}
T {weak, loses to the clocked inverter} 2890 560 0 0 0.2 0.2 {}
T {Output buffers} 3460 -320 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -200 0 0 {name=Mbip l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 -200 0 0 {name=l113 lab=mqb}
C {lab_pin.sym} 3520 -230 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 3520 -170 0 1 {name=l115 lab=i}
C {lab_pin.sym} 3520 -200 0 1 {name=l116 lab=vdd}
T {2x nmos} 3590 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 60 0 0 {name=Mbin l=0.13u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 60 0 0 {name=l117 lab=mqb}
C {lab_pin.sym} 3520 30 0 1 {name=l118 lab=i}
C {lab_pin.sym} 3520 90 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 3520 60 0 1 {name=l120 lab=vss}
T {drives 2 NAND inputs and 20 fF of wire} 3590 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 320 0 0 {name=Mbibp l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 320 0 0 {name=l121 lab=mq}
C {lab_pin.sym} 3520 290 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 3520 350 0 1 {name=l123 lab=ib}
C {lab_pin.sym} 3520 320 0 1 {name=l124 lab=vdd}
T {2x nmos} 3590 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 580 0 0 {name=Mbibn l=0.13u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 580 0 0 {name=l125 lab=mq}
C {lab_pin.sym} 3520 550 0 1 {name=l126 lab=ib}
C {lab_pin.sym} 3520 610 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 3520 580 0 1 {name=l128 lab=vss}
T {matched to the I buffer} 3590 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 840 0 0 {name=Mbqp l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 840 0 0 {name=l129 lab=sqb}
C {lab_pin.sym} 3520 810 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 3520 870 0 1 {name=l131 lab=q}
C {lab_pin.sym} 3520 840 0 1 {name=l132 lab=vdd}
T {2x nmos} 3590 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1100 0 0 {name=Mbqn l=0.13u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 1100 0 0 {name=l133 lab=sqb}
C {lab_pin.sym} 3520 1070 0 1 {name=l134 lab=q}
C {lab_pin.sym} 3520 1130 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 3520 1100 0 1 {name=l136 lab=vss}
T {matched to the I buffer} 3590 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 1360 0 0 {name=Mbqbp l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3480 1360 0 0 {name=l137 lab=sq}
C {lab_pin.sym} 3520 1330 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 3520 1390 0 1 {name=l139 lab=qb}
C {lab_pin.sym} 3520 1360 0 1 {name=l140 lab=vdd}
T {2x nmos} 3590 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 1620 0 0 {name=Mbqbn l=0.13u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3480 1620 0 0 {name=l141 lab=sq}
C {lab_pin.sym} 3520 1590 0 1 {name=l142 lab=qb}
C {lab_pin.sym} 3520 1650 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 3520 1620 0 1 {name=l144 lab=vss}
T {matched to the I buffer} 3590 1600 0 0 0.2 0.2 {}
