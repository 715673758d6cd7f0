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
T {Beta multiplier} -40 240 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 340 0 0 {name=Mz l=8u w=1024u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 340 0 0 {name=l9 lab=z}
C {lab_pin.sym} 20 310 0 1 {name=l10 lab=z}
C {lab_pin.sym} 20 370 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 340 0 1 {name=l12 lab=vss}
T {carries both legs and holds the chain near 0.2 V, where the extra overdrive of the switch replica offsets the drift of the multiplier} 90 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 340 0 0 {name=Mn1 l=4u w=256u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 340 0 0 {name=l13 lab=nb}
C {lab_pin.sym} 580 310 0 1 {name=l14 lab=nb}
C {lab_pin.sym} 580 370 0 1 {name=l15 lab=z}
C {lab_pin.sym} 580 340 0 1 {name=l16 lab=vss}
T {four fingers, W/L and current per finger of the transconductor nmos, 4 um long against drain-induced drift} 650 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 340 0 0 {name=Mn2 l=4u w=1984u ng=31 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 340 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 1140 310 0 1 {name=l18 lab=pb}
C {lab_pin.sym} 1140 370 0 1 {name=l19 lab=nr}
C {lab_pin.sym} 1140 340 0 1 {name=l20 lab=vss}
T {K = 7.75, gm of Mn1 set by the R_th replica, centres delta on 1.7 over the corners} 1210 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 340 0 0 {name=Mp1 l=1u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 340 0 0 {name=l21 lab=pb}
C {lab_pin.sym} 1700 310 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1700 370 0 1 {name=l23 lab=pb}
C {lab_pin.sym} 1700 340 0 1 {name=l24 lab=vdd}
T {wide pmos mirror, leaves Mn2 above 0.1 V of drain at slow_cold} 1770 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=Mp2 l=1u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 560 0 0 {name=l25 lab=pb}
C {lab_pin.sym} 20 530 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 20 590 0 1 {name=l27 lab=nb}
C {lab_pin.sym} 20 560 0 1 {name=l28 lab=vdd}
T {matches Mp1} 90 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 560 0 0 {name=Mp3 l=1u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 560 0 0 {name=l29 lab=pb}
C {lab_pin.sym} 580 530 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 580 590 0 1 {name=l31 lab=icgm}
C {lab_pin.sym} 580 560 0 1 {name=l32 lab=vdd}
T {half the core current, sourced into the rail regulator} 650 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 560 0 0 {name=Mcpb l=10u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 560 0 0 {name=l33 lab=pb}
C {lab_pin.sym} 1140 530 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1140 590 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1140 560 0 1 {name=l36 lab=vdd}
T {MOS capacitor, 1.1 pF, holds the mirror gates against supply steps} 1210 540 0 0 0.2 0.2 {}
T {R_th replica, four times R_th} -40 800 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=Rport w=4u l=1.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 0 {name=l37 lab=nr}
C {lab_pin.sym} 0 930 0 0 {name=l38 lab=ri1}
T {about 95 Ohm, four times the port share of about 23 Ohm} 60 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 560 900 0 0 {name=Riso1 w=2u l=76u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 870 0 0 {name=l39 lab=ri1}
C {lab_pin.sym} 560 930 0 0 {name=l40 lab=ri2}
T {one R_iso, rsil as in the bank} 620 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1120 900 0 0 {name=Riso2 w=2u l=76u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 870 0 0 {name=l41 lab=ri2}
C {lab_pin.sym} 1120 930 0 0 {name=l42 lab=ri3}
T {one R_iso} 1180 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1680 900 0 0 {name=Riso3 w=2u l=76u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 870 0 0 {name=l43 lab=ri3}
C {lab_pin.sym} 1680 930 0 0 {name=l44 lab=ri4}
T {one R_iso} 1740 880 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1120 0 0 {name=Riso4 w=2u l=76u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1090 0 0 {name=l45 lab=ri4}
C {lab_pin.sym} 0 1150 0 0 {name=l46 lab=rs}
T {one R_iso} 60 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1120 0 0 {name=Msw l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1120 0 0 {name=l47 lab=en_bias}
C {lab_pin.sym} 580 1090 0 1 {name=l48 lab=rs}
C {lab_pin.sym} 580 1150 0 1 {name=l49 lab=z}
C {lab_pin.sym} 580 1120 0 1 {name=l50 lab=vss}
T {one finger of a bank switch, on at vdd as a switch is; its gate on en_bias opens the chain in standby} 650 1100 0 0 0.2 0.2 {}
T {Power-down} -40 1360 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1460 0 0 {name=Mpoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1460 0 0 {name=l51 lab=en_bias}
C {lab_pin.sym} 20 1430 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 20 1490 0 1 {name=l53 lab=pb}
C {lab_pin.sym} 20 1460 0 1 {name=l54 lab=vdd}
T {turns the pmos mirror off when disabled} 90 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1460 0 0 {name=Mnoff l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1460 0 0 {name=l55 lab=enb}
C {lab_pin.sym} 580 1430 0 1 {name=l56 lab=nb}
C {lab_pin.sym} 580 1490 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 580 1460 0 1 {name=l58 lab=vss}
T {turns the nmos side off when disabled} 650 1440 0 0 0.2 0.2 {}
T {Start-up} -40 1700 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=Mpst l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l59 lab=enb}
C {lab_pin.sym} 20 1770 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l61 lab=st}
C {lab_pin.sym} 20 1800 0 1 {name=l62 lab=vdd}
T {weak pull-up, leaks about 0.1 uA while on} 90 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1800 0 0 {name=Mnsense l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1800 0 0 {name=l63 lab=nb}
C {lab_pin.sym} 580 1770 0 1 {name=l64 lab=st}
C {lab_pin.sym} 580 1830 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 580 1800 0 1 {name=l66 lab=vss}
T {outruns the pull-up once nb carries current} 650 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1800 0 0 {name=Mnstoff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 1800 0 0 {name=l67 lab=enb}
C {lab_pin.sym} 1140 1770 0 1 {name=l68 lab=st}
C {lab_pin.sym} 1140 1830 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1140 1800 0 1 {name=l70 lab=vss}
T {no start-up kick while disabled} 1210 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1800 0 0 {name=Mpsti l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 1800 0 0 {name=l71 lab=st}
C {lab_pin.sym} 1700 1770 0 1 {name=l72 lab=vdd}
C {lab_pin.sym} 1700 1830 0 1 {name=l73 lab=stb}
C {lab_pin.sym} 1700 1800 0 1 {name=l74 lab=vdd}
T {start-up state, inverted for the keeper} 1770 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2020 0 0 {name=Mnsti l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2020 0 0 {name=l75 lab=st}
C {lab_pin.sym} 20 1990 0 1 {name=l76 lab=stb}
C {lab_pin.sym} 20 2050 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 20 2020 0 1 {name=l78 lab=vss}
T {start-up state, inverted for the keeper} 90 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 2020 0 0 {name=Mnkick l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2020 0 0 {name=l79 lab=st}
C {lab_pin.sym} 580 1990 0 1 {name=l80 lab=pb}
C {lab_pin.sym} 580 2050 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 580 2020 0 1 {name=l82 lab=vss}
T {pulls the pmos gates down, outruns Mpkeep many times over} 650 2000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2020 0 0 {name=Mpkeep l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 2020 0 0 {name=l83 lab=stb}
C {lab_pin.sym} 1140 1990 0 1 {name=l84 lab=vdd}
C {lab_pin.sym} 1140 2050 0 1 {name=l85 lab=pb}
C {lab_pin.sym} 1140 2020 0 1 {name=l86 lab=vdd}
T {holds the pmos gates high until the kick, so leakage never starts the core} 1210 2000 0 0 0.2 0.2 {}
