v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -340 -260 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=ibias}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=vcasc}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vtune}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vfollow}
C {iopin.sym} -300 40 0 0 {name=p7 lab=vcm}

T {PMOS MIRROR} -20 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=8u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {L 8u: ro and match} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M4 l=8u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {as M3, diode} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M5 l=8u w=11u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {ng 11 to 8: 0.55 uA out} 640 -60 0 0 0.2 0.2 {}
T {L 8u: 1 % compliance} 640 -40 0 0 0.2 0.2 {}

T {NMOS PAIR AND RESISTOR} -20 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M1 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l13 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 250 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 280 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l16 sig_type=std_logic lab=vss}
T {weak inversion} 40 190 0 0 0.2 0.2 {}
T {L 4u: match, DIBL} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=M2 l=4u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l17 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 280 250 0 0 {name=l18 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 320 280 0 0 {name=l19 sig_type=std_logic lab=nres}
C {lab_pin.sym} 320 250 0 0 {name=l20 sig_type=std_logic lab=vss}
T {8 times M1: ln 8} 340 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -20 400 0 0 {name=R1A w=1e-6 l=15.36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -20 370 0 0 {name=l2000 sig_type=std_logic lab=nres}
C {lab_pin.sym} -20 430 0 0 {name=l2001 sig_type=std_logic lab=nres1}
C {sg13g2_pr/rhigh.sym} 40 400 0 0 {name=R1B w=1e-6 l=15.36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 40 370 0 0 {name=l2002 sig_type=std_logic lab=nres1}
C {lab_pin.sym} 40 430 0 0 {name=l2003 sig_type=std_logic lab=nres2}
C {sg13g2_pr/rhigh.sym} 100 400 0 0 {name=R1C w=1e-6 l=15.36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 370 0 0 {name=l2004 sig_type=std_logic lab=nres2}
C {lab_pin.sym} 100 430 0 0 {name=l2005 sig_type=std_logic lab=nres3}
C {sg13g2_pr/rhigh.sym} 160 400 0 0 {name=R1D w=1e-6 l=15.36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 370 0 0 {name=l2006 sig_type=std_logic lab=nres3}
C {lab_pin.sym} 160 430 0 0 {name=l2007 sig_type=std_logic lab=nres4}
C {sg13g2_pr/rhigh.sym} 220 400 0 0 {name=R1E w=1e-6 l=15.36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 370 0 0 {name=l2008 sig_type=std_logic lab=nres4}
C {lab_pin.sym} 220 430 0 0 {name=l2009 sig_type=std_logic lab=nres5}
C {sg13g2_pr/rhigh.sym} 280 400 0 0 {name=R1F w=1e-6 l=15.36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 370 0 0 {name=l2010 sig_type=std_logic lab=nres5}
C {lab_pin.sym} 280 430 0 0 {name=l2011 sig_type=std_logic lab=nres6}
C {sg13g2_pr/rhigh.sym} 340 400 0 0 {name=R1G w=1e-6 l=15.36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 370 0 0 {name=l2012 sig_type=std_logic lab=nres6}
C {lab_pin.sym} 340 430 0 0 {name=l2013 sig_type=std_logic lab=nres7}
C {sg13g2_pr/rhigh.sym} 400 400 0 0 {name=R1H w=1e-6 l=15.36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l2014 sig_type=std_logic lab=nres7}
C {lab_pin.sym} 400 430 0 0 {name=l2015 sig_type=std_logic lab=vss}
T {R1 is eight straight rhigh units of 1u x 15.36u in series, 182.9 kohm at tt for 0.4 uA.
Straight units joined by metal extract exactly as simulated, where a bent resistor would not.
The drawn array has a dummy unit at each end, tied to vss, which LVS drops.} -20 460 0 0 0.2 0.2 {}

T {START-UP} 560 140 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=MD1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l23 sig_type=std_logic lab=nstart}
C {lab_pin.sym} 580 250 0 0 {name=l24 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 620 280 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 250 0 0 {name=l26 sig_type=std_logic lab=vss}
T {half of M1: sinks the pull-up} 640 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 0 {name=MI1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 220 0 0 {name=l27 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 880 250 0 0 {name=l28 sig_type=std_logic lab=nstart}
C {lab_pin.sym} 920 280 0 0 {name=l29 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 250 0 0 {name=l30 sig_type=std_logic lab=vss}
T {injector, VGS below 0 once up} 940 300 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MU1 l=140u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l32 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 30 0 0 {name=l33 sig_type=std_logic lab=nstart}
C {lab_pin.sym} 920 0 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {weak pull-up, under 50 nA once started} 940 -60 0 0 0.2 0.2 {}
T {One long device is used instead of a series stack, because the inner nodes of a} 940 -110 0 0 0.2 0.2 {}
T {stack drive the operating point into gmin stepping.} 940 -90 0 0 0.2 0.2 {}

T {CASCODE BIAS} 1160 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M6 l=8u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l36 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 30 0 0 {name=l37 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 1220 0 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {ng 2 to 8: 0.1 uA} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=MC1 l=3.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l39 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 1180 250 0 0 {name=l40 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 1220 280 0 0 {name=l41 sig_type=std_logic lab=cmid1}
C {lab_pin.sym} 1220 250 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MC2 l=3.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l43 sig_type=std_logic lab=cmid1}
C {lab_pin.sym} 1180 400 0 0 {name=l44 sig_type=std_logic lab=cmid1}
C {lab_pin.sym} 1220 430 0 0 {name=l45 sig_type=std_logic lab=cmid2}
C {lab_pin.sym} 1220 400 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 550 0 0 {name=MC3 l=3.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 520 0 0 {name=l47 sig_type=std_logic lab=cmid2}
C {lab_pin.sym} 1180 550 0 0 {name=l48 sig_type=std_logic lab=cmid2}
C {lab_pin.sym} 1220 580 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 550 0 0 {name=l50 sig_type=std_logic lab=vss}
T {Three NMOS diodes: vcasc is three threshold voltages, high at slow
and cold and low at fast and hot, so the pair cascodes clamp the pair's
drains only at fast and hot, with 0.13 V on the pair. The reference
current rises 1.8 times at ff_hot, so short diodes keep vcasc near
their threshold voltages instead of their overdrive.} 1240 600 0 0 0.2 0.2 {}


T {TUNE GENERATOR} 1700 -120 0 0 0.3 0.3 {}
T {Holds a replica of one pseudo-resistor device, 32 fingers in parallel, at a current from the
reference and a drop of nUT ln 8 by moving vtune, the gate bias of the followers' sinks. Every
follower in cusp_pseudo and the replica's own follower share vtune, so every stage sits at the
replica's source-to-gate voltage, from about 0.03 V at ff_hot to 0.25 V at ss_cold.} 1700 -90 0 0 0.2 0.2 {}
T {current divider} 1700 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=MT1 l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 130 0 0 {name=l1000 sig_type=std_logic lab=tune_bias}
C {lab_pin.sym} 1680 100 0 0 {name=l1001 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1720 70 0 0 {name=l1002 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 100 0 0 {name=l1003 sig_type=std_logic lab=vdd}
T {17 nA at tt} 1740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=MT2 l=1u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 0 {name=l1004 sig_type=std_logic lab=tune_bias}
C {lab_pin.sym} 1680 300 0 0 {name=l1005 sig_type=std_logic lab=tune_bias}
C {lab_pin.sym} 1720 330 0 0 {name=l1006 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1720 300 0 0 {name=l1007 sig_type=std_logic lab=vss}
T {wide diode, low VGS} 1740 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MT4 l=60u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l1008 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1980 300 0 0 {name=l1009 sig_type=std_logic lab=tune_bias}
C {lab_pin.sym} 2020 330 0 0 {name=l1010 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l1011 sig_type=std_logic lab=vss}
T {replica sink, 0.12 nA at tt, sets the chains near
55 Gohm; long, so it keeps its ratio at the replica's 0.44 V} 2040 340 0 0 0.2 0.2 {}
T {replica} 2300 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 100 0 0 {name=MRB l=10u w=4.8u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 130 0 0 {name=l1012 sig_type=std_logic lab=replica}
C {lab_pin.sym} 2280 100 0 0 {name=l1013 sig_type=std_logic lab=grep}
C {lab_pin.sym} 2320 70 0 0 {name=l1014 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2320 100 0 0 {name=l1015 sig_type=std_logic lab=vcm}
T {32 fingers of the stage's 0.15u/10u, source and well on vcm as a stage's
conducting device has them on its common node. At 60 mV it carries 0.8 of
its saturation current, as a stage's limiting device does.} 2340 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=MFR l=12u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 70 0 0 {name=l1016 sig_type=std_logic lab=vfollow}
C {lab_pin.sym} 2580 100 0 0 {name=l1017 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2620 130 0 0 {name=l1018 sig_type=std_logic lab=grep}
C {lab_pin.sym} 2620 100 0 0 {name=l1019 sig_type=std_logic lab=grep}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 300 0 0 {name=MKR l=12u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 270 0 0 {name=l1020 sig_type=std_logic lab=grep}
C {lab_pin.sym} 2580 300 0 0 {name=l1021 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2620 330 0 0 {name=l1022 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 300 0 0 {name=l1023 sig_type=std_logic lab=vss}
T {four fingers of the stages' follower and sink:
the replica's gate moves fast enough for the hold} 2640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 300 0 0 {name=MLK l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 330 0 0 {name=l1024 sig_type=std_logic lab=replica}
C {lab_pin.sym} 2280 300 0 0 {name=l1025 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2320 270 0 0 {name=l1026 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2320 300 0 0 {name=l1027 sig_type=std_logic lab=vcm}
T {Off device: its leakage, 4 pA at tt and about half of MT4's 0.32 nA
at ff_hot, takes away most of the reference's rise at fast and hot,
so the band edge there stays near tt's.} 2340 340 0 0 0.2 0.2 {}
T {servo amplifier} 3000 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -100 0 0 {name=MST l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -70 0 0 {name=l1028 sig_type=std_logic lab=servo_tail}
C {lab_pin.sym} 2980 -100 0 0 {name=l1029 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3020 -130 0 0 {name=l1030 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 -100 0 0 {name=l1031 sig_type=std_logic lab=vdd}
T {tail, 7 nA at tt and 4 nA at ss_cold: sets the pole at vtune} 3040 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 100 0 0 {name=MS1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 130 0 0 {name=l1032 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2980 100 0 0 {name=l1033 sig_type=std_logic lab=replica}
C {lab_pin.sym} 3020 70 0 0 {name=l1034 sig_type=std_logic lab=servo_tail}
C {lab_pin.sym} 3020 100 0 0 {name=l1035 sig_type=std_logic lab=servo_tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 100 0 0 {name=MS2 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 130 0 0 {name=l1036 sig_type=std_logic lab=servo_mirror}
C {lab_pin.sym} 3280 100 0 0 {name=l1037 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3320 70 0 0 {name=l1038 sig_type=std_logic lab=servo_tail}
C {lab_pin.sym} 3320 100 0 0 {name=l1039 sig_type=std_logic lab=servo_tail}
T {Eight fingers on vcm against one on the replica: the pair balances with
the replica nUT ln 8, about 60 mV, below vcm. A replica that sinks too low
turns MS1 on and raises vtune, which raises every stage's VSG.} 3040 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 300 0 0 {name=MS3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 270 0 0 {name=l1040 sig_type=std_logic lab=servo_mirror}
C {lab_pin.sym} 3280 300 0 0 {name=l1041 sig_type=std_logic lab=servo_mirror}
C {lab_pin.sym} 3320 330 0 0 {name=l1042 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3320 300 0 0 {name=l1043 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 300 0 0 {name=MS4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l1044 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2980 300 0 0 {name=l1045 sig_type=std_logic lab=servo_mirror}
C {lab_pin.sym} 3020 330 0 0 {name=l1046 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 300 0 0 {name=l1047 sig_type=std_logic lab=vss}
T {NMOS loads: vtune swings down to tens of millivolts at ff_hot} 3040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 300 0 0 {name=CC1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 270 0 0 {name=l1048 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 3600 330 0 0 {name=l1049 sig_type=std_logic lab=replica}
T {97 fF Miller capacitor across the servo amplifier: the replica node
becomes the dominant pole and vtune's moves far above the crossover.
MT4's current through it slews vtune within the settle_n hold. Top plate
on vtune: the model's series resistor on the replica node fails the
operating point at ss_cold.} 3640 270 0 0 0.2 0.2 {}
T {follower drain supply} 3900 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 100 0 0 {name=MV1 l=8u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 130 0 0 {name=l1050 sig_type=std_logic lab=vfollow}
C {lab_pin.sym} 3880 100 0 0 {name=l1051 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3920 70 0 0 {name=l1052 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3920 100 0 0 {name=l1053 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 300 0 0 {name=MV2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 330 0 0 {name=l1054 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3880 300 0 0 {name=l1055 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3920 270 0 0 {name=l1056 sig_type=std_logic lab=vfollow}
C {lab_pin.sym} 3920 300 0 0 {name=l1057 sig_type=std_logic lab=vfollow}
T {vfollow one VSG above vcm. MV1 carries about 0.2 uA at tt, more
than the nine followers draw at ss_cold, where vtune is highest.} 3940 140 0 0 0.2 0.2 {}
