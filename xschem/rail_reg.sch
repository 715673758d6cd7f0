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
C {opin.sym} -400 160 0 0 {name=p5 lab=nbias}
C {opin.sym} -400 200 0 0 {name=p6 lab=vddgm}
C {opin.sym} -400 240 0 0 {name=p7 lab=vcm}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
T {Bias current input} -40 -100 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rnb w=1u l=77u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=nbias}
T {20 kOhm, with Cnb keeps clock pickup on the ibias route off the mirror gates} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=Mnbias l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 0 0 0 {name=l3 lab=nbias}
C {lab_pin.sym} 580 -30 0 1 {name=l4 lab=nbias}
C {lab_pin.sym} 580 30 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 580 0 0 1 {name=l6 lab=vss}
T {mirror master for every ibias copy} 650 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 0 0 0 {name=Cnb model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} 1120 30 0 0 {name=l8 lab=vss}
T {1.35 pF, pole near 6 MHz} 1180 -20 0 0 0.2 0.2 {}
T {Replica feed} -40 120 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=Mnfi l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l9 lab=icgm}
C {lab_pin.sym} 20 190 0 1 {name=l10 lab=icgm}
C {lab_pin.sym} 20 250 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 220 0 1 {name=l12 lab=vss}
T {takes icgm from the bias} 90 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 220 0 0 {name=Mnfo l=2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 220 0 0 {name=l13 lab=icgm}
C {lab_pin.sym} 580 190 0 1 {name=l14 lab=fp}
C {lab_pin.sym} 580 250 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 580 220 0 1 {name=l16 lab=vss}
T {1:1 copy} 650 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 220 0 0 {name=Mpfd l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1100 220 0 0 {name=l17 lab=fp}
C {lab_pin.sym} 1140 190 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1140 250 0 1 {name=l19 lab=fp}
C {lab_pin.sym} 1140 220 0 1 {name=l20 lab=vdd}
T {pmos mirror master} 1210 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 220 0 0 {name=Mpfo l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 220 0 0 {name=l21 lab=fp}
C {lab_pin.sym} 1700 190 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1700 250 0 1 {name=l23 lab=vrep}
C {lab_pin.sym} 1700 220 0 1 {name=l24 lab=vdd}
T {copies icgm into the replica supply} 1770 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=Crep model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=l25 lab=vrep}
C {lab_pin.sym} 0 470 0 0 {name=l26 lab=vss}
T {replica supply, filters the mirror noise} 60 420 0 0 0.2 0.2 {}
T {Replica inverter} -40 560 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=Mprep l=0.2u w=32u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l27 lab=vcm}
C {lab_pin.sym} 20 630 0 1 {name=l28 lab=vrep}
C {lab_pin.sym} 20 690 0 1 {name=l29 lab=vcm}
C {lab_pin.sym} 20 660 0 1 {name=l30 lab=vrep}
T {2 fingers of the transconductor inverter} 90 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 660 0 0 {name=Mnrep l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 660 0 0 {name=l31 lab=vcm}
C {lab_pin.sym} 580 630 0 1 {name=l32 lab=vcm}
C {lab_pin.sym} 580 690 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 580 660 0 1 {name=l34 lab=vss}
T {self-biased at its trip point, gives vcm} 650 640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 660 0 0 {name=Cvcm model=cap_cmim w=30u l=30u m=2 spiceprefix=X}
C {lab_pin.sym} 1120 630 0 0 {name=l35 lab=vcm}
C {lab_pin.sym} 1120 690 0 0 {name=l36 lab=vss}
T {2.7 pF vcm decoupling} 1180 640 0 0 0.2 0.2 {}
T {Error amplifier} -40 780 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=Mntail l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 880 0 0 {name=l37 lab=nbias}
C {lab_pin.sym} 20 850 0 1 {name=l38 lab=tail}
C {lab_pin.sym} 20 910 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 880 0 1 {name=l40 lab=vss}
T {copy of ibias, 10 uA tail} 90 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 880 0 0 {name=Mnfb l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 880 0 0 {name=l41 lab=vsense}
C {lab_pin.sym} 580 850 0 1 {name=l42 lab=ead}
C {lab_pin.sym} 580 910 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 580 880 0 1 {name=l44 lab=vss}
T {senses vddgm, W/L 0.5 keeps the tail above 0.2 V} 650 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 880 0 0 {name=Mnref l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 880 0 0 {name=l45 lab=vrep}
C {lab_pin.sym} 1140 850 0 1 {name=l46 lab=pg}
C {lab_pin.sym} 1140 910 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 1140 880 0 1 {name=l48 lab=vss}
T {replica supply as reference, long for matching} 1210 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 880 0 0 {name=Mpld l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1660 880 0 0 {name=l49 lab=ead}
C {lab_pin.sym} 1700 850 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1700 910 0 1 {name=l51 lab=ead}
C {lab_pin.sym} 1700 880 0 1 {name=l52 lab=vdd}
T {mirror load} 1770 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=Mplo l=2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l53 lab=ead}
C {lab_pin.sym} 20 1070 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 20 1130 0 1 {name=l55 lab=pg}
C {lab_pin.sym} 20 1100 0 1 {name=l56 lab=vdd}
T {mirror load, output at the pass gate} 90 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1100 0 0 {name=Mpen l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1100 0 0 {name=l57 lab=en_bias}
C {lab_pin.sym} 580 1070 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 580 1130 0 1 {name=l59 lab=pg}
C {lab_pin.sym} 580 1100 0 1 {name=l60 lab=vdd}
T {shuts the pass device when disabled} 650 1080 0 0 0.2 0.2 {}
T {Pass device and decoupling} -40 1220 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=Mpass l=0.13u w=960u ng=96 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1320 0 0 {name=l61 lab=pg}
C {lab_pin.sym} 20 1290 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 20 1350 0 1 {name=l63 lab=vddgm}
C {lab_pin.sym} 20 1320 0 1 {name=l64 lab=vdd}
T {4.1 mA at Vsg 0.6 V, 0.27 V drop at slow_cold} 90 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 1320 0 0 {name=Cgm model=cap_cmim w=70u l=70u m=4 spiceprefix=X}
C {lab_pin.sym} 560 1290 0 0 {name=l65 lab=vddgm}
C {lab_pin.sym} 560 1350 0 0 {name=l66 lab=vss}
T {29 pF, vddgm pole far above the 5 MHz crossover} 620 1300 0 0 0.2 0.2 {}
