v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -320 -980 0 0 0.3 0.3 {}
C {iopin.sym} -260 -900 0 1 {name=p1 lab=vdd}
C {iopin.sym} -260 20 0 1 {name=p2 lab=vss}
C {ipin.sym} 1000 -360 0 1 {name=p3 lab=plus}
C {ipin.sym} 0 -360 0 0 {name=p4 lab=minus}
C {opin.sym} 1200 -460 0 0 {name=p5 lab=out}
C {ipin.sym} 200 -240 0 0 {name=p6 lab=ibias}
C {ipin.sym} 440 -620 0 0 {name=p7 lab=vcasc}
N -260 -900 1580 -900 {lab=vdd}
N -260 20 1580 20 {lab=vss}
T {PMOS LOADS AND MIRRORS} 390 -960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 -800 0 0 {name=M3 l=16u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 100 -900 100 -800 {lab=vdd}
N 20 -800 60 -800 {lab=x1}
N 20 -800 20 -740 {lab=x1}
N 20 -740 100 -740 {lab=x1}
N 100 -770 100 -740 {lab=x1}
N 100 -740 100 -590 {lab=x1}
C {lab_wire.sym} 100 -640 0 0 {name=l1 sig_type=std_logic lab=x1}
T {W/L 1.5: VSG3 0.45 V at ff, 1.08 V, 70 C leaves M1 160 mV
L 16u: load flicker against the pole at x1, which sets
the margin with settle_n low} 190 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -800 0 1 {name=M5 l=16u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N -120 -900 -120 -800 {lab=vdd}
N -80 -800 20 -800 {lab=x1}
N -120 -770 -120 -110 {lab=y}
C {lab_wire.sym} -120 -450 0 0 {name=l2 sig_type=std_logic lab=y}
T {2 units of M3: 1:2} -250 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -800 0 1 {name=M4 l=16u w=24u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 900 -900 900 -800 {lab=vdd}
N 940 -800 980 -800 {lab=x2}
N 980 -800 980 -740 {lab=x2}
N 900 -740 980 -740 {lab=x2}
N 900 -770 900 -740 {lab=x2}
N 900 -740 900 -590 {lab=x2}
C {lab_wire.sym} 900 -640 0 0 {name=l3 sig_type=std_logic lab=x2}
T {as M3} 820 -815 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -800 0 0 {name=M6 l=16u w=48u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1120 -900 1120 -800 {lab=vdd}
N 980 -800 1080 -800 {lab=x2}
N 1120 -770 1120 -460 {lab=out}
N 1120 -460 1120 -90 {lab=out}
N 1120 -460 1200 -460 {lab=out}
T {2 units of M4: 1:2} 1140 -745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -800 0 0 {name=MD5 l=5.38u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 -900 1420 -800 {lab=vdd}
N 1360 -900 1360 -750 {lab=vdd}
N 1360 -800 1380 -800 {lab=vdd}
N 1420 -770 1420 -750 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -800 0 0 {name=MD6 l=5.38u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 -900 1580 -800 {lab=vdd}
N 1520 -900 1520 -750 {lab=vdd}
N 1520 -800 1540 -800 {lab=vdd}
N 1580 -770 1580 -750 {lab=vdd}
N 1360 -750 1580 -750 {lab=vdd}
T {dummies, off: load row ends} 1380 -735 0 0 0.2 0.2 {}
T {INPUT PAIR} 250 -435 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 -360 0 0 {name=M1 l=1.5u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 -360 60 -360 {lab=minus}
N 100 -530 100 -390 {lab=d1}
C {lab_wire.sym} 100 -460 0 0 {name=l4 sig_type=std_logic lab=d1}
N 100 -360 190 -360 {lab=vss}
C {lab_pin.sym} 190 -360 0 1 {name=l5 sig_type=std_logic lab=vss}
N 100 -330 100 -270 {lab=tail}
T {450 um2: pair flicker against gate shot noise
L 1.5u: low VGS keeps the channel tunnelling down
ng 30: the extracted core's operating point fails at ss_cold with 5u fingers} 250 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -360 0 1 {name=M2 l=1.5u w=300u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
N 940 -360 1000 -360 {lab=plus}
N 900 -530 900 -390 {lab=d2}
C {lab_wire.sym} 900 -460 0 0 {name=l6 sig_type=std_logic lab=d2}
N 810 -360 900 -360 {lab=vss}
C {lab_pin.sym} 810 -360 0 0 {name=l7 sig_type=std_logic lab=vss}
N 900 -330 900 -270 {lab=tail}
T {as M1; plus drives the side
that M6 mirrors} 940 -335 0 0 0.2 0.2 {}
N 100 -270 500 -270 {lab=tail}
N 500 -270 900 -270 {lab=tail}
C {lab_wire.sym} 300 -270 0 0 {name=l8 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -360 0 0 {name=MD1 l=1.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1360 -410 1580 -410 {lab=vss}
N 1420 -410 1420 -390 {lab=vss}
N 1360 -360 1380 -360 {lab=vss}
N 1420 -360 1420 -310 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -360 0 0 {name=MD2 l=1.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 -410 1580 -390 {lab=vss}
N 1520 -410 1520 -310 {lab=vss}
N 1520 -360 1540 -360 {lab=vss}
N 1580 -360 1580 -310 {lab=vss}
N 1360 -310 1580 -310 {lab=vss}
T {dummies, off: one finger beside the pair} 1380 -295 0 0 0.2 0.2 {}
T {PAIR CASCODES} 560 -625 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 -560 0 1 {name=M1C l=1u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 140 -560 500 -560 {lab=vcasc}
N 440 -620 500 -620 {lab=vcasc}
N 500 -620 500 -560 {lab=vcasc}
N 20 -560 100 -560 {lab=vss}
C {lab_pin.sym} 20 -560 0 0 {name=l9 sig_type=std_logic lab=vss}
T {Holds M1's drain near 0.64 V at fast, hot and 1.32 V, where
gate-drain tunnelling into the input node grows with the drain's height.
Wide and short: at slow and typical vcasc puts it in triode, out of the way.
60u: 20 mV in triode at ff, 1.08 V, 70 C. A wider one lifts the clamp at
1.32 V, where the pair's gate current then reverses past 1.2 pA.} 180 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -560 0 0 {name=M2C l=1u w=60u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
N 500 -560 860 -560 {lab=vcasc}
N 900 -560 990 -560 {lab=vss}
C {lab_pin.sym} 990 -560 0 1 {name=l10 sig_type=std_logic lab=vss}
T {as M1C} 920 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -560 0 0 {name=MD7 l=36.2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1360 -610 1580 -610 {lab=vss}
N 1420 -610 1420 -590 {lab=vss}
N 1360 -560 1380 -560 {lab=vss}
N 1420 -560 1420 -510 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -560 0 0 {name=MD8 l=36.2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 -610 1580 -590 {lab=vss}
N 1520 -610 1520 -510 {lab=vss}
N 1520 -560 1540 -560 {lab=vss}
N 1580 -560 1580 -510 {lab=vss}
N 1360 -510 1580 -510 {lab=vss}
N 1360 -610 1360 20 {lab=vss}
T {dummies, off: pair row ends,
long enough to pad the row} 1380 -495 0 0 0.2 0.2 {}
T {TAIL AND OUTPUT MIRRORS} 560 -115 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -180 0 1 {name=MB l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 200 -240 320 -240 {lab=ibias}
N 320 -240 400 -240 {lab=ibias}
N 320 -240 320 -210 {lab=ibias}
N 400 -240 400 -180 {lab=ibias}
N 360 -180 400 -180 {lab=ibias}
N 320 -180 320 -120 {lab=vss}
N 320 -120 500 -120 {lab=vss}
T {W/L 0.5: tail Vov near 0.15 V
2 fingers: one at each end} 140 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -180 0 0 {name=M0 l=4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 400 -180 460 -180 {lab=ibias}
N 500 -270 500 -210 {lab=tail}
N 500 -180 500 20 {lab=vss}
T {4 units of MB: 2.2 uA} 560 -195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -60 0 1 {name=M7 l=40u w=10.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -120 -110 -120 -90 {lab=y}
N -120 -110 -40 -110 {lab=y}
N -40 -110 -40 -60 {lab=y}
N -80 -60 -40 -60 {lab=y}
N -120 -60 -120 20 {lab=vss}
T {L 40u: NMOS early voltage sets A0
W/L 0.26: M8 clear of triode at the -0.12 V peak at ff_hot} -20 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -60 0 0 {name=M8 l=40u w=10.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -40 -60 1080 -60 {lab=y}
N 1120 -60 1120 20 {lab=vss}
T {as M7} 1030 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -60 0 0 {name=MD3 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1360 -110 1580 -110 {lab=vss}
N 1420 -110 1420 -90 {lab=vss}
N 1360 -60 1380 -60 {lab=vss}
N 1420 -60 1420 20 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -60 0 0 {name=MD4 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1580 -110 1580 -90 {lab=vss}
N 1520 -110 1520 20 {lab=vss}
N 1520 -60 1540 -60 {lab=vss}
N 1580 -60 1580 20 {lab=vss}
T {dummies, off: mirror row ends} 1380 35 0 0 0.2 0.2 {}
