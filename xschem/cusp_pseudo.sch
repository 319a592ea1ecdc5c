v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {GATE-TUNED STAGES} 40 -340 0 0 0.4 0.4 {}
T {Each stage is two PMOS back to back on a common node c, in an n-well of their own on c.
A source follower holds their gates vtune below c, so the stage's conductance is set by
vtune and does not move with the signal on c. The stage is odd-symmetric about c and
carries at most I_sat = 2 UT g0 either way.} 40 -300 0 0 0.2 0.2 {}
T {MA, MB 0.15u/10u: the narrowest device, long enough that the tuned VSG stays positive
at every corner, from about 0.03 V at ff_hot to 0.25 V at ss_cold. Four stages keep each
stage's share of the 240 mV output swing near 2 UT.} 680 -300 0 0 0.2 0.2 {}
T {CR1 to CR4 grade the chain: each common node's well holds about 27 fF to the substrate,
and CR from the node to b at Cwell p/(1 - p), p = 1/8, 3/8, 5/8, 7/8, keeps the node at
its place along the chain at 1 kHz, so no stage takes most of the output swing and
rectifies it. Squares of 1.57u, 3.26u, 5.47u and 11.28u: 3.9, 16.5, 45.8 and 192 fF.} 1320 -300 0 0 0.2 0.2 {}
T {MF 0.15u/12u, body on its source in an isolated p-well: a follower with no body effect,
so g follows c with a gain of 0.99. MK as MF: equal devices at equal current, so VSG
equals vtune at every corner. Long, for output conductance; narrow, for a follower current
of tens of picoamperes to a few nanoamperes. The drain sits on vfollow, about 0.3 V above
the node, because with the drain at vdd the gate-drain overlap tunnels picoamperes into c
at ff_hot.} 0 380 0 0 0.2 0.2 {}
T {SETTLE SWITCH} -340 -340 0 0 0.4 0.4 {}
T {0.15u/4u: Ron of megohms, so the loop with
settle_n low keeps its phase margin, and low
enough to settle xp and xm within 100 us at
ss_cold. Well on b: no junction leakage into a.
Narrow for little gate-overlap tunnelling into a.} -340 -300 0 0 0.2 0.2 {}
T {STAGE 1} -120 -140 0 0 0.3 0.3 {}
T {STAGE 2} 520 -140 0 0 0.3 0.3 {}
T {STAGE 3} 1160 -140 0 0 0.3 0.3 {}
T {STAGE 4} 1800 -140 0 0 0.3 0.3 {}
N -340 60 -20 60 {lab=a}
N -240 10 -240 60 {lab=a}
N -340 -20 -280 -20 {lab=settle_n}
N -240 -50 -240 -150 {lab=b}
N -240 -20 -230 -20 {lab=b}
N -230 -20 -230 -50 {lab=b}
N -230 -50 -240 -50 {lab=b}
N -240 -150 2440 -150 {lab=b}
N 2440 -150 2440 60 {lab=b}
N 2300 60 2520 60 {lab=b}
N -340 260 130 260 {lab=vtune}
N -340 340 2090 340 {lab=vss}
N -20 30 -20 60 {lab=a}
N -20 -70 380 -70 {lab=c1}
N -20 -30 -20 -70 {lab=c1}
N -20 0 -30 0 {lab=c1}
N -30 0 -30 -30 {lab=c1}
N -30 -30 -20 -30 {lab=c1}
N 380 -30 380 -70 {lab=c1}
N 380 0 390 0 {lab=c1}
N 390 0 390 -30 {lab=c1}
N 390 -30 380 -30 {lab=c1}
N 80 -90 80 -70 {lab=c1}
N 80 -70 80 120 {lab=c1}
N 80 120 130 120 {lab=c1}
N 20 0 20 200 {lab=g1}
N 340 0 340 200 {lab=g1}
N 20 200 340 200 {lab=g1}
N 170 150 170 200 {lab=g1}
N 170 200 170 230 {lab=g1}
N 170 120 180 120 {lab=g1}
N 180 120 180 150 {lab=g1}
N 180 150 170 150 {lab=g1}
N 170 90 170 50 {lab=vfollow}
N 170 50 230 50 {lab=vfollow}
N 170 260 180 260 {lab=vss}
N 180 260 180 290 {lab=vss}
N 180 290 170 290 {lab=vss}
N 170 290 170 340 {lab=vss}
N 380 30 380 60 {lab=n1}
N 380 60 620 60 {lab=n1}
N 620 30 620 60 {lab=n1}
N 620 -70 1020 -70 {lab=c2}
N 620 -30 620 -70 {lab=c2}
N 620 0 610 0 {lab=c2}
N 610 0 610 -30 {lab=c2}
N 610 -30 620 -30 {lab=c2}
N 1020 -30 1020 -70 {lab=c2}
N 1020 0 1030 0 {lab=c2}
N 1030 0 1030 -30 {lab=c2}
N 1030 -30 1020 -30 {lab=c2}
N 720 -90 720 -70 {lab=c2}
N 720 -70 720 120 {lab=c2}
N 720 120 770 120 {lab=c2}
N 660 0 660 200 {lab=g2}
N 980 0 980 200 {lab=g2}
N 660 200 980 200 {lab=g2}
N 810 150 810 200 {lab=g2}
N 810 200 810 230 {lab=g2}
N 810 120 820 120 {lab=g2}
N 820 120 820 150 {lab=g2}
N 820 150 810 150 {lab=g2}
N 810 90 810 50 {lab=vfollow}
N 810 50 870 50 {lab=vfollow}
N 770 260 740 260 {lab=vtune}
N 810 260 820 260 {lab=vss}
N 820 260 820 290 {lab=vss}
N 820 290 810 290 {lab=vss}
N 810 290 810 340 {lab=vss}
N 1020 30 1020 60 {lab=n2}
N 1020 60 1260 60 {lab=n2}
N 1260 30 1260 60 {lab=n2}
N 1260 -70 1660 -70 {lab=c3}
N 1260 -30 1260 -70 {lab=c3}
N 1260 0 1250 0 {lab=c3}
N 1250 0 1250 -30 {lab=c3}
N 1250 -30 1260 -30 {lab=c3}
N 1660 -30 1660 -70 {lab=c3}
N 1660 0 1670 0 {lab=c3}
N 1670 0 1670 -30 {lab=c3}
N 1670 -30 1660 -30 {lab=c3}
N 1360 -90 1360 -70 {lab=c3}
N 1360 -70 1360 120 {lab=c3}
N 1360 120 1410 120 {lab=c3}
N 1300 0 1300 200 {lab=g3}
N 1620 0 1620 200 {lab=g3}
N 1300 200 1620 200 {lab=g3}
N 1450 150 1450 200 {lab=g3}
N 1450 200 1450 230 {lab=g3}
N 1450 120 1460 120 {lab=g3}
N 1460 120 1460 150 {lab=g3}
N 1460 150 1450 150 {lab=g3}
N 1450 90 1450 50 {lab=vfollow}
N 1450 50 1510 50 {lab=vfollow}
N 1410 260 1380 260 {lab=vtune}
N 1450 260 1460 260 {lab=vss}
N 1460 260 1460 290 {lab=vss}
N 1460 290 1450 290 {lab=vss}
N 1450 290 1450 340 {lab=vss}
N 1660 30 1660 60 {lab=n3}
N 1660 60 1900 60 {lab=n3}
N 1900 30 1900 60 {lab=n3}
N 1900 -70 2300 -70 {lab=c4}
N 1900 -30 1900 -70 {lab=c4}
N 1900 0 1890 0 {lab=c4}
N 1890 0 1890 -30 {lab=c4}
N 1890 -30 1900 -30 {lab=c4}
N 2300 -30 2300 -70 {lab=c4}
N 2300 0 2310 0 {lab=c4}
N 2310 0 2310 -30 {lab=c4}
N 2310 -30 2300 -30 {lab=c4}
N 2000 -90 2000 -70 {lab=c4}
N 2000 -70 2000 120 {lab=c4}
N 2000 120 2050 120 {lab=c4}
N 1940 0 1940 200 {lab=g4}
N 2260 0 2260 200 {lab=g4}
N 1940 200 2260 200 {lab=g4}
N 2090 150 2090 200 {lab=g4}
N 2090 200 2090 230 {lab=g4}
N 2090 120 2100 120 {lab=g4}
N 2100 120 2100 150 {lab=g4}
N 2100 150 2090 150 {lab=g4}
N 2090 90 2090 50 {lab=vfollow}
N 2090 50 2150 50 {lab=vfollow}
N 2050 260 2020 260 {lab=vtune}
N 2090 260 2100 260 {lab=vss}
N 2100 260 2100 290 {lab=vss}
N 2100 290 2090 290 {lab=vss}
N 2090 290 2090 340 {lab=vss}
N 2300 30 2300 60 {lab=b}
C {iopin.sym} -340 60 0 1 {name=p1 lab=a}
C {iopin.sym} 2520 60 0 0 {name=p2 lab=b}
C {iopin.sym} -340 -20 0 1 {name=p3 lab=settle_n}
C {iopin.sym} -340 140 0 1 {name=p4 lab=vfollow}
C {iopin.sym} -340 260 0 1 {name=p5 lab=vtune}
C {iopin.sym} -340 340 0 1 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -20 0 0 {name=MS l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 1 {name=MA1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 0 0 0 {name=MB1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 120 0 0 {name=MF1 l=12u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 260 0 0 {name=MK1 l=12u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 80 -120 0 0 {name=CR1 model=cap_cmim w=1.57e-6 l=1.57e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 80 40 0 0 {name=l1 sig_type=std_logic lab=c1}
C {lab_wire.sym} 300 200 0 0 {name=l2 sig_type=std_logic lab=g1}
C {lab_pin.sym} 230 50 2 0 {name=l3 sig_type=std_logic lab=vfollow}
C {lab_wire.sym} 500 60 0 0 {name=l4 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 1 {name=MA2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MB2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 790 120 0 0 {name=MF2 l=12u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 790 260 0 0 {name=MK2 l=12u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 -120 0 0 {name=CR2 model=cap_cmim w=3.26e-6 l=3.26e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 720 40 0 0 {name=l5 sig_type=std_logic lab=c2}
C {lab_wire.sym} 940 200 0 0 {name=l6 sig_type=std_logic lab=g2}
C {lab_pin.sym} 870 50 2 0 {name=l7 sig_type=std_logic lab=vfollow}
C {lab_pin.sym} 740 260 0 0 {name=l8 sig_type=std_logic lab=vtune}
C {lab_wire.sym} 1140 60 0 0 {name=l9 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 1 {name=MA3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 0 0 0 {name=MB3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 120 0 0 {name=MF3 l=12u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 260 0 0 {name=MK3 l=12u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1360 -120 0 0 {name=CR3 model=cap_cmim w=5.47e-6 l=5.47e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 1360 40 0 0 {name=l10 sig_type=std_logic lab=c3}
C {lab_wire.sym} 1580 200 0 0 {name=l11 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1510 50 2 0 {name=l12 sig_type=std_logic lab=vfollow}
C {lab_pin.sym} 1380 260 0 0 {name=l13 sig_type=std_logic lab=vtune}
C {lab_wire.sym} 1780 60 0 0 {name=l14 sig_type=std_logic lab=n3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 0 0 1 {name=MA4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 0 0 0 {name=MB4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2070 120 0 0 {name=MF4 l=12u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2070 260 0 0 {name=MK4 l=12u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2000 -120 0 0 {name=CR4 model=cap_cmim w=11.28e-6 l=11.28e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 2000 40 0 0 {name=l15 sig_type=std_logic lab=c4}
C {lab_wire.sym} 2220 200 0 0 {name=l16 sig_type=std_logic lab=g4}
C {lab_pin.sym} 2150 50 2 0 {name=l17 sig_type=std_logic lab=vfollow}
C {lab_pin.sym} 2020 260 0 0 {name=l18 sig_type=std_logic lab=vtune}
