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
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vtune}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 170 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vtune}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M3 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l9 sig_type=std_logic lab=n1}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 -30 0 0 {name=l11 sig_type=std_logic lab=n2}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=vtune}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M4 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l13 sig_type=std_logic lab=n2}
C {lab_pin.sym} 280 200 0 0 {name=l14 sig_type=std_logic lab=n2}
C {lab_pin.sym} 320 170 0 0 {name=l15 sig_type=std_logic lab=n1}
C {lab_pin.sym} 320 200 0 0 {name=l16 sig_type=std_logic lab=vtune}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M5 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l17 sig_type=std_logic lab=n2}
C {lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 -30 0 0 {name=l19 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 0 0 0 {name=l20 sig_type=std_logic lab=vtune}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M6 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 580 200 0 0 {name=l22 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 170 0 0 {name=l23 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 200 0 0 {name=l24 sig_type=std_logic lab=vtune}
T {Three stages: 120 Gohm at tt with vtune holding 25 pS a stage. At ss_cold vtune rails
0.18 V below the node and each stage conducts 6.7 pS, so 0.05 pA drops the input by 22 mV;
a fourth stage would add a third to the drop and take a third off the band edge at ff_hot.} -60 300 0 0 0.2 0.2 {}
T {W 0.15u, L 0.3u: 106 pS at tt with the well on the node, so vtune 0.25 V above it
holds 25 pS inside the 0.3 V range; longer stages would start below 25 pS at ss and 70 C.} -60 360 0 0 0.2 0.2 {}
T {Both wells of each stage on vtune, so all six devices match the replica in cusp_ref.} -60 420 0 0 0.2 0.2 {}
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
C {iopin.sym} -200 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=b}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=settle_n}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -80 0 0 {name=p5 lab=vtune}
