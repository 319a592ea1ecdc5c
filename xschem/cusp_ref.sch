v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -460 -380 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 960 0 1 {name=p2 lab=vss}
C {iopin.sym} 1440 -160 0 0 {name=p3 lab=ibias}
C {iopin.sym} 1900 -40 0 0 {name=p4 lab=vcasc}
C {iopin.sym} 3560 400 0 1 {name=p5 lab=vtune}
C {iopin.sym} 4900 0 0 0 {name=p6 lab=vfollow}
C {iopin.sym} 2900 -160 0 1 {name=p7 lab=vcm}
N -400 -300 -100 -300 {lab=vdd}
N -100 -300 0 -300 {lab=vdd}
N 0 -300 1000 -300 {lab=vdd}
N 1000 -300 1100 -300 {lab=vdd}
N 1100 -300 1300 -300 {lab=vdd}
N 1300 -300 1400 -300 {lab=vdd}
N 1400 -300 1700 -300 {lab=vdd}
N 1700 -300 1800 -300 {lab=vdd}
N 1800 -300 2400 -300 {lab=vdd}
N 2400 -300 2500 -300 {lab=vdd}
N 2500 -300 4010 -300 {lab=vdd}
N 4010 -300 4110 -300 {lab=vdd}
N 4110 -300 4700 -300 {lab=vdd}
N 4700 -300 4800 -300 {lab=vdd}
N -400 960 -100 960 {lab=vss}
N -100 960 0 960 {lab=vss}
N 0 960 1000 960 {lab=vss}
N 1000 960 1700 960 {lab=vss}
N 1700 960 1810 960 {lab=vss}
N 1810 960 2300 960 {lab=vss}
N 2300 960 2400 960 {lab=vss}
N 2400 960 3060 960 {lab=vss}
N 3060 960 3160 960 {lab=vss}
N 3160 960 3760 960 {lab=vss}
N 3760 960 3860 960 {lab=vss}
N 3860 960 4160 960 {lab=vss}
N 4160 960 4260 960 {lab=vss}
N 4260 960 4700 960 {lab=vss}

T {PMOS MIRROR} 0 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -240 0 1 {name=M3 l=8u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 -300 0 -270 {lab=vdd}
N 0 -240 -100 -240 {lab=vdd}
N -100 -240 -100 -300 {lab=vdd}
T {L 8u: ro and match} -240 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -240 0 0 {name=M4 l=8u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1000 -300 1000 -270 {lab=vdd}
N 1000 -240 1100 -240 {lab=vdd}
N 1100 -240 1100 -300 {lab=vdd}
T {as M3, diode} 1110 -230 0 0 0.2 0.2 {}
N 40 -240 800 -240 {lab=pbias}
N 800 -240 940 -240 {lab=pbias}
N 940 -240 960 -240 {lab=pbias}
N 1000 -210 1000 -180 {lab=pbias}
N 1000 -180 940 -180 {lab=pbias}
N 940 -180 940 -240 {lab=pbias}
N 1000 -180 1000 -120 {lab=pbias}
N 1000 -120 1000 210 {lab=pbias}
N 1000 -120 1260 -120 {lab=pbias}
N 1260 -120 1660 -120 {lab=pbias}
C {lab_wire.sym} 1130 -120 0 0 {name=l1 sig_type=std_logic lab=pbias}
N 0 -210 0 0 {lab=nbias}
N 0 0 0 180 {lab=nbias}
N 0 180 0 210 {lab=nbias}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -240 0 0 {name=M5 l=8u w=11u ng=11 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1300 -300 1300 -270 {lab=vdd}
N 1300 -240 1400 -240 {lab=vdd}
N 1400 -240 1400 -300 {lab=vdd}
N 1260 -120 1260 -240 {lab=pbias}
N 1300 -210 1300 -160 {lab=ibias}
N 1300 -160 1440 -160 {lab=ibias}
T {ng 11 to 8: 0.55 uA out} 1410 -290 0 0 0.2 0.2 {}
T {L 8u: 1 % compliance} 1410 -270 0 0 0.2 0.2 {}

T {START-UP} 80 -225 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -100 0 0 {name=MU1 l=140u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 460 -130 460 -160 {lab=vdd}
C {lab_pin.sym} 460 -160 0 0 {name=l2 sig_type=std_logic lab=vdd}
N 460 -100 560 -100 {lab=vdd}
C {lab_pin.sym} 560 -100 2 0 {name=l3 sig_type=std_logic lab=vdd}
T {weak pull-up, under 50 nA once started} 80 -180 0 0 0.2 0.2 {}
T {One long device is used instead of a series
stack, because the inner nodes of a stack
drive the operating point into gmin stepping.} 80 -155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 100 0 0 {name=MD1 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 460 130 460 160 {lab=vss}
C {lab_pin.sym} 460 160 0 0 {name=l4 sig_type=std_logic lab=vss}
N 460 100 560 100 {lab=vss}
C {lab_pin.sym} 560 100 2 0 {name=l5 sig_type=std_logic lab=vss}
T {half of M1: sinks the pull-up} 220 120 0 0 0.2 0.2 {}
N 420 -100 420 0 {lab=nbias}
N 420 0 420 100 {lab=nbias}
N 0 0 420 0 {lab=nbias}
C {lab_wire.sym} 200 0 0 0 {name=l6 sig_type=std_logic lab=nbias}
N 460 -70 460 20 {lab=nstart}
N 460 20 460 70 {lab=nstart}
C {lab_wire.sym} 460 -30 0 1 {name=l7 sig_type=std_logic lab=nstart}
N 460 20 760 20 {lab=nstart}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 20 0 0 {name=MI1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800 -10 800 -240 {lab=pbias}
N 800 50 800 240 {lab=nbias}
N 800 20 900 20 {lab=vss}
C {lab_pin.sym} 900 20 2 0 {name=l8 sig_type=std_logic lab=vss}
T {injector, VGS below
0 once up} 815 60 0 0 0.2 0.2 {}

T {NMOS PAIR AND RESISTOR} 40 290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 240 0 1 {name=M1 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 270 0 960 {lab=vss}
N 0 240 -100 240 {lab=vss}
N -100 240 -100 960 {lab=vss}
N 0 180 60 180 {lab=nbias}
N 60 180 60 240 {lab=nbias}
N 40 240 60 240 {lab=nbias}
N 60 240 800 240 {lab=nbias}
N 800 240 960 240 {lab=nbias}
T {weak inversion} -240 200 0 0 0.2 0.2 {}
T {L 4u: match, DIBL} -240 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 240 0 0 {name=M2 l=4u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1000 240 1100 240 {lab=vss}
C {lab_pin.sym} 1100 240 2 0 {name=l9 sig_type=std_logic lab=vss}
T {8 times M1: ln 8} 1150 230 0 0 0.2 0.2 {}
N 1000 270 1000 310 {lab=nres}
C {lab_wire.sym} 1000 300 0 1 {name=l10 sig_type=std_logic lab=nres}
C {sg13g2_pr/rhigh.sym} 1000 340 0 1 {name=R1A w=1e-6 l=15.36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1000 370 1000 390 {lab=nres1}
C {lab_wire.sym} 1000 380 0 1 {name=l11 sig_type=std_logic lab=nres1}
C {sg13g2_pr/rhigh.sym} 1000 420 0 1 {name=R1B w=1e-6 l=15.36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1000 450 1000 470 {lab=nres2}
C {lab_wire.sym} 1000 460 0 1 {name=l12 sig_type=std_logic lab=nres2}
C {sg13g2_pr/rhigh.sym} 1000 500 0 1 {name=R1C w=1e-6 l=15.36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1000 530 1000 550 {lab=nres3}
C {lab_wire.sym} 1000 540 0 1 {name=l13 sig_type=std_logic lab=nres3}
C {sg13g2_pr/rhigh.sym} 1000 580 0 1 {name=R1D w=1e-6 l=15.36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1000 610 1000 630 {lab=nres4}
C {lab_wire.sym} 1000 620 0 1 {name=l14 sig_type=std_logic lab=nres4}
C {sg13g2_pr/rhigh.sym} 1000 660 0 1 {name=R1E w=1e-6 l=15.36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1000 690 1000 710 {lab=nres5}
C {lab_wire.sym} 1000 700 0 1 {name=l15 sig_type=std_logic lab=nres5}
C {sg13g2_pr/rhigh.sym} 1000 740 0 1 {name=R1F w=1e-6 l=15.36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1000 770 1000 790 {lab=nres6}
C {lab_wire.sym} 1000 780 0 1 {name=l16 sig_type=std_logic lab=nres6}
C {sg13g2_pr/rhigh.sym} 1000 820 0 1 {name=R1G w=1e-6 l=15.36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1000 850 1000 870 {lab=nres7}
C {lab_wire.sym} 1000 860 0 1 {name=l17 sig_type=std_logic lab=nres7}
C {sg13g2_pr/rhigh.sym} 1000 900 0 1 {name=R1H w=1e-6 l=15.36e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1000 930 1000 960 {lab=vss}
T {R1 is eight straight rhigh units of 1u x 15.36u in
series, 182.9 kohm at tt for 0.4 uA. Straight units
joined by metal extract exactly as simulated, where a
bent resistor would not. The drawn array has a dummy
unit at each end, tied to vss, which LVS drops.} 1060 500 0 0 0.2 0.2 {}

T {CASCODE BIAS} 1660 -380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -240 0 0 {name=M6 l=8u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1700 -300 1700 -270 {lab=vdd}
N 1700 -240 1800 -240 {lab=vdd}
N 1800 -240 1800 -300 {lab=vdd}
N 1660 -120 1660 -240 {lab=pbias}
T {ng 2 to 8: 0.1 uA} 1810 -230 0 0 0.2 0.2 {}
N 1700 -210 1700 -40 {lab=vcasc}
N 1700 -40 1700 510 {lab=vcasc}
N 1700 510 1700 530 {lab=vcasc}
N 1700 -40 1900 -40 {lab=vcasc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 560 0 0 {name=MC1 l=3.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1660 560 1640 560 {lab=vcasc}
N 1640 560 1640 510 {lab=vcasc}
N 1640 510 1700 510 {lab=vcasc}
N 1700 590 1700 670 {lab=cmid1}
N 1700 670 1700 690 {lab=cmid1}
C {lab_wire.sym} 1700 620 0 0 {name=l18 sig_type=std_logic lab=cmid1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 720 0 0 {name=MC2 l=3.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1660 720 1640 720 {lab=cmid1}
N 1640 720 1640 670 {lab=cmid1}
N 1640 670 1700 670 {lab=cmid1}
N 1700 750 1700 830 {lab=cmid2}
N 1700 830 1700 850 {lab=cmid2}
C {lab_wire.sym} 1700 780 0 0 {name=l19 sig_type=std_logic lab=cmid2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 880 0 0 {name=MC3 l=3.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1660 880 1640 880 {lab=cmid2}
N 1640 880 1640 830 {lab=cmid2}
N 1640 830 1700 830 {lab=cmid2}
N 1700 910 1700 960 {lab=vss}
N 1700 560 1810 560 {lab=vss}
N 1700 720 1810 720 {lab=vss}
N 1700 880 1810 880 {lab=vss}
N 1810 560 1810 720 {lab=vss}
N 1810 720 1810 880 {lab=vss}
N 1810 880 1810 960 {lab=vss}
T {Three NMOS diodes: vcasc is three threshold voltages, high at
slow and cold and low at fast and hot, so the pair cascodes
clamp the pair's drains only at fast and hot, with 0.13 V on
the pair. The reference current rises 1.8 times at ff_hot, so
short diodes keep vcasc near their threshold voltages instead
of their overdrive.} 1840 600 0 0 0.2 0.2 {}

T {TUNE GENERATOR} 2300 -380 0 0 0.3 0.3 {}
T {Holds a replica of one pseudo-resistor device, 32 fingers in parallel, at a current from the
reference and a drop of nUT ln 8 by moving vtune, the gate bias of the followers' sinks. Every
follower in cusp_pseudo and the replica's own follower share vtune, so every stage sits at the
replica's source-to-gate voltage, from about 0.03 V at ff_hot to 0.25 V at ss_cold.} 2620 -410 0 0 0.2 0.2 {}
T {current divider} 2260 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2380 -240 0 0 {name=MT1 l=8u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2400 -300 2400 -270 {lab=vdd}
N 2400 -240 2500 -240 {lab=vdd}
N 2500 -240 2500 -300 {lab=vdd}
C {lab_pin.sym} 2360 -240 0 0 {name=l20 sig_type=std_logic lab=pbias}
T {17 nA at tt} 2510 -230 0 0 0.2 0.2 {}
N 2400 -210 2400 820 {lab=tune_bias}
N 2400 820 2400 850 {lab=tune_bias}
C {lab_wire.sym} 2400 300 0 0 {name=l21 sig_type=std_logic lab=tune_bias}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 880 0 1 {name=MT2 l=1u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2400 910 2400 960 {lab=vss}
N 2400 880 2300 880 {lab=vss}
N 2300 880 2300 960 {lab=vss}
N 2400 820 2460 820 {lab=tune_bias}
N 2460 820 2460 880 {lab=tune_bias}
N 2440 880 2460 880 {lab=tune_bias}
N 2460 880 3020 880 {lab=tune_bias}
T {wide diode, low VGS} 2240 800 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -120 0 0 {name=MFR l=12u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2700 -150 2700 -180 {lab=vfollow}
C {lab_pin.sym} 2700 -180 0 0 {name=l22 sig_type=std_logic lab=vfollow}
C {lab_pin.sym} 2660 -120 0 0 {name=l23 sig_type=std_logic lab=vcm}
N 2700 -120 2800 -120 {lab=grep}
N 2800 -120 2800 -60 {lab=grep}
N 2700 -90 2700 -60 {lab=grep}
N 2700 -60 2700 -30 {lab=grep}
N 2700 -60 2800 -60 {lab=grep}
N 2800 -60 3020 -60 {lab=grep}
C {lab_wire.sym} 2910 -60 0 0 {name=l24 sig_type=std_logic lab=grep}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 0 0 0 {name=MKR l=12u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 0 0 0 {name=l25 sig_type=std_logic lab=vtune}
N 2700 30 2700 60 {lab=vss}
C {lab_pin.sym} 2700 60 0 0 {name=l26 sig_type=std_logic lab=vss}
N 2700 0 2800 0 {lab=vss}
C {lab_pin.sym} 2800 0 2 0 {name=l27 sig_type=std_logic lab=vss}
T {four fingers of the stages' follower
and sink: the replica's gate moves
fast enough for the hold} 2720 50 0 0 0.2 0.2 {}

T {replica} 3040 -210 0 0 0.2 0.2 {}
N 2900 -160 3060 -160 {lab=vcm}
N 3060 -160 3160 -160 {lab=vcm}
N 3160 -160 3460 -160 {lab=vcm}
N 3460 -160 3500 -160 {lab=vcm}
N 3500 -160 3600 -160 {lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 -60 0 0 {name=MRB l=10u w=4.8u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3060 -90 3060 -160 {lab=vcm}
N 3060 -60 3160 -60 {lab=vcm}
N 3160 -60 3160 -160 {lab=vcm}
T {32 fingers of the stage's 0.15u/10u, source and
well on vcm as a stage's conducting device has
them on its common node. At 60 mV it carries 0.8
of its saturation current, as a stage's limiting
device does.} 3075 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3480 -60 0 0 {name=MLK l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3500 -90 3500 -160 {lab=vcm}
N 3460 -60 3460 -160 {lab=vcm}
N 3500 -60 3600 -60 {lab=vcm}
N 3600 -60 3600 -160 {lab=vcm}
T {Off device: its leakage, 4 pA at tt and about
half of MT4's 0.32 nA at ff_hot, takes away most
of the reference's rise at fast and hot, so the
band edge there stays near tt's.} 3515 10 0 0 0.2 0.2 {}
N 3060 -30 3060 200 {lab=replica}
N 3060 200 3060 850 {lab=replica}
N 3500 -30 3500 200 {lab=replica}
N 3060 200 3500 200 {lab=replica}
N 3500 200 3700 200 {lab=replica}
N 3700 200 3820 200 {lab=replica}
C {lab_wire.sym} 3280 200 0 0 {name=l28 sig_type=std_logic lab=replica}
C {sg13g2_pr/sg13_lv_nmos.sym} 3040 880 0 0 {name=MT4 l=60u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3060 910 3060 960 {lab=vss}
N 3060 880 3160 880 {lab=vss}
N 3160 880 3160 960 {lab=vss}
T {replica sink, 0.12 nA at tt, sets the chains near
55 Gohm; long, so it keeps its ratio at the replica's 0.44 V} 3175 860 0 0 0.2 0.2 {}

T {servo amplifier} 3880 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3990 -240 0 0 {name=MST l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4010 -300 4010 -270 {lab=vdd}
N 4010 -240 4110 -240 {lab=vdd}
N 4110 -240 4110 -300 {lab=vdd}
C {lab_pin.sym} 3970 -240 0 0 {name=l29 sig_type=std_logic lab=pbias}
T {tail, 7 nA at tt and 4 nA at ss_cold: sets the pole at vtune} 4120 -230 0 0 0.2 0.2 {}
N 4010 -210 4010 120 {lab=servo_tail}
C {lab_wire.sym} 4010 0 0 1 {name=l30 sig_type=std_logic lab=servo_tail}
N 3860 120 3960 120 {lab=servo_tail}
N 3960 120 4010 120 {lab=servo_tail}
N 4010 120 4060 120 {lab=servo_tail}
N 4060 120 4160 120 {lab=servo_tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 200 0 0 {name=MS1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3860 170 3860 120 {lab=servo_tail}
N 3860 200 3960 200 {lab=servo_tail}
N 3960 200 3960 120 {lab=servo_tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 4180 200 0 1 {name=MS2 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4160 170 4160 120 {lab=servo_tail}
N 4160 200 4060 200 {lab=servo_tail}
N 4060 200 4060 120 {lab=servo_tail}
C {lab_pin.sym} 4200 200 2 0 {name=l31 sig_type=std_logic lab=vcm}
T {Eight fingers on vcm against one on the replica:
the pair balances with the replica nUT ln 8,
about 60 mV, below vcm. A replica that sinks too
low turns MS1 on and raises vtune, which raises
every stage's VSG.} 4250 150 0 0 0.2 0.2 {}
N 3860 230 3860 400 {lab=vtune}
N 3860 400 3860 850 {lab=vtune}
N 4160 230 4160 820 {lab=servo_mirror}
N 4160 820 4160 850 {lab=servo_mirror}
C {lab_wire.sym} 4160 500 0 1 {name=l32 sig_type=std_logic lab=servo_mirror}
C {sg13g2_pr/sg13_lv_nmos.sym} 4140 880 0 0 {name=MS3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 4160 910 4160 960 {lab=vss}
N 4160 880 4260 880 {lab=vss}
N 4260 880 4260 960 {lab=vss}
N 4160 820 4100 820 {lab=servo_mirror}
N 4100 820 4100 880 {lab=servo_mirror}
N 3900 880 4100 880 {lab=servo_mirror}
N 4100 880 4120 880 {lab=servo_mirror}
C {sg13g2_pr/sg13_lv_nmos.sym} 3880 880 0 1 {name=MS4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3860 910 3860 960 {lab=vss}
N 3860 880 3760 880 {lab=vss}
N 3760 880 3760 960 {lab=vss}
T {NMOS loads: vtune swings down to
tens of millivolts at ff_hot} 3890 740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3700 300 2 0 {name=CC1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
N 3700 200 3700 270 {lab=replica}
N 3700 330 3700 400 {lab=vtune}
N 3560 400 3700 400 {lab=vtune}
N 3700 400 3860 400 {lab=vtune}
T {97 fF Miller capacitor across the servo amplifier: the replica node
becomes the dominant pole and vtune's moves far above the crossover.
MT4's current through it slews vtune within the settle_n hold. Top plate
on vtune: the model's series resistor on the replica node fails the
operating point at ss_cold.} 3200 440 0 0 0.2 0.2 {}

T {follower drain supply} 4560 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4680 -240 0 0 {name=MV1 l=8u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 4700 -300 4700 -270 {lab=vdd}
N 4700 -240 4800 -240 {lab=vdd}
N 4800 -240 4800 -300 {lab=vdd}
C {lab_pin.sym} 4660 -240 0 0 {name=l33 sig_type=std_logic lab=pbias}
N 4700 -210 4700 0 {lab=vfollow}
N 4700 0 4700 70 {lab=vfollow}
N 4700 0 4800 0 {lab=vfollow}
N 4800 0 4900 0 {lab=vfollow}
C {sg13g2_pr/sg13_lv_pmos.sym} 4680 100 0 0 {name=MV2 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4660 100 0 0 {name=l34 sig_type=std_logic lab=vcm}
N 4700 100 4800 100 {lab=vfollow}
N 4800 100 4800 0 {lab=vfollow}
N 4700 130 4700 960 {lab=vss}
T {vfollow one VSG above vcm. MV1 carries about 0.2 uA at tt, more
than the nine followers draw at ss_cold, where vtune is highest.} 4820 115 0 0 0.2 0.2 {}
