v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PSEUDO-RESISTOR} -60 -140 0 0 0.4 0.4 {}
T {SETTLE SWITCH} 540 -140 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=16u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=b}
T {Forward for current from b into a.
L 16u at W 0.15u: I0 low enough for
the band edge at ff_hot, drop at ss_cold
still within 0.25 V. Well on b removes
the body effect of the supply.} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M2 l=16u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=b}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=b}
T {Reverse twin of M1, same size
for a symmetric I-V} 240 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=settle_n}
C {lab_pin.sym} 620 -30 0 0 {name=l11 sig_type=std_logic lab=b}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {L 0.13u, W 2u: Ron near 10 kohm at
ss_cold. Wider leaks more from the gate
overlap into a at ff_hot. Drain (inner
diffusion of ng 2) on a for less junction.} 540 50 0 0 0.2 0.2 {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=a}
C {iopin.sym} -200 -170 0 0 {name=p2 lab=b}
C {iopin.sym} -200 -140 0 0 {name=p3 lab=settle_n}
C {iopin.sym} -200 -110 0 0 {name=p4 lab=vdd}
