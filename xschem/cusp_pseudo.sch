v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PSEUDO-RESISTOR} -60 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 170 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M3 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 -30 0 0 {name=l11 sig_type=std_logic lab=n2}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M4 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l13 sig_type=std_logic lab=n2}
C {lab_pin.sym} 280 200 0 0 {name=l14 sig_type=std_logic lab=n2}
C {lab_pin.sym} 320 170 0 0 {name=l15 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 200 0 0 {name=l16 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M5 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 -30 0 0 {name=l19 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 0 0 0 {name=l20 sig_type=std_logic lab=well}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M6 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 580 200 0 0 {name=l22 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 170 0 0 {name=l23 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 200 0 0 {name=l24 sig_type=std_logic lab=well}
T {Three stages: 120 Gohm at tt with vtune holding 25 pS a stage. At ss_cold vtune rails
0.19 V below the node and each stage conducts about 7 pS, so the extracted pair's 0.25 pA
drops the input by 119 mV;
a fourth stage would add a third to the drop and take a third off the band edge at ff_hot.} -60 300 0 0 0.2 0.2 {}
T {W 0.15u, L 0.3u: 106 pS at tt with the well on the node, so vtune 0.25 V above it
holds 25 pS inside the 0.3 V range; longer stages would start below 25 pS at ss and 70 C.} -60 360 0 0 0.2 0.2 {}
T {The six wells share the node well, which sits at vtune at DC, so all six devices
match the replica in cusp_ref there, and follows half of b's swing at signal frequencies.} -60 420 0 0 0.2 0.2 {}
T {SETTLE SWITCH} 960 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 0 0 0 {name=M7 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 30 0 0 {name=l25 sig_type=std_logic lab=a}
C {lab_pin.sym} 1000 0 0 0 {name=l26 sig_type=std_logic lab=settle_n}
C {lab_pin.sym} 1040 -30 0 0 {name=l27 sig_type=std_logic lab=b}
C {lab_pin.sym} 1040 0 0 0 {name=l28 sig_type=std_logic lab=b}
T {0.15u/4u: Ron of megohms, so the loop with settle_n low keeps its
phase margin, and low enough to settle xp and xm within 100 us at ss_cold.
Well on b: no junction leakage into a. Narrow for little gate-overlap
tunnelling into a.} 960 50 0 0 0.2 0.2 {}
T {COUPLED WELL} -60 560 0 0 0.4 0.4 {}
T {With the wells held fixed, each stage conducts more as its nodes rise toward the well,
so the element rectifies b's swing and moves the mean of out. The middle of the chain
swings by half of b, and a well that follows it keeps the mean conductance flat.} -60 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 760 0 0 {name=C1 model=cap_cmim w=18.4e-6 l=18.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 730 0 0 {name=l29 sig_type=std_logic lab=b}
C {lab_pin.sym} 0 790 0 0 {name=l30 sig_type=std_logic lab=well}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C2 model=cap_cmim w=18.4e-6 l=18.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l31 sig_type=std_logic lab=well}
C {lab_pin.sym} 0 930 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {C1, C2 18.4u x 18.4u, about 0.5 pF each: equal halves
give the well half of b's swing, and 1 pF dwarfs the
few femtofarads the wells add, while vtune can still
slew both wells within the settle_n hold at ss_cold. On b and vdd, never
across a and b, which would add to the feedback capacitor.} 60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 760 0 0 {name=M8 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 790 0 0 {name=l33 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 380 760 0 0 {name=l34 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 420 730 0 0 {name=l35 sig_type=std_logic lab=well}
C {lab_pin.sym} 420 760 0 0 {name=l36 sig_type=std_logic lab=vtune}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M9 l=0.3u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 0 {name=l37 sig_type=std_logic lab=well}
C {lab_pin.sym} 380 900 0 0 {name=l38 sig_type=std_logic lab=well}
C {lab_pin.sym} 420 870 0 0 {name=l39 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 420 900 0 0 {name=l40 sig_type=std_logic lab=well}
T {M8, M9 4u/0.3u anti-parallel at zero bias: the DC path from vtune,
mirror-symmetric so the well's swing does not move its mean. About
50 pS at ss_cold and 1.6 nS at tt: the well follows 1 kHz from about
10 Hz at ss_cold and 250 Hz at tt, and only in part at ff_hot, where
the element rectifies least. Narrower, the well conducts too little at
ss_cold and the operating point with the thd bench's nine replicas
does not converge.} 460 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1040 0 0 {name=M10 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 0 {name=l41 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 380 1040 0 0 {name=l42 sig_type=std_logic lab=settle_n}
C {lab_pin.sym} 420 1010 0 0 {name=l43 sig_type=std_logic lab=well}
C {lab_pin.sym} 420 1040 0 0 {name=l44 sig_type=std_logic lab=vtune}
T {M10 0.15u/1u: sets the well to vtune while settle_n is low,
since the supply step couples half of vdd onto it. Short,
for a fast start; narrow, for little leakage once off.} 460 1020 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=b}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=settle_n}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=vtune}
