v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT CAPACITOR, PLUS SIDE} -40 -140 0 0 0.4 0.4 {}
T {24 units of 3.33 pF, top plate on xp, bottom plate on the driven side.
W = L 47.06u gives 3.33 pF from the kit's area and fringe terms.} -40 -100 0 0 0.2 0.2 {}
T {INPUT CAPACITOR, MINUS SIDE} -40 120 0 0 0.4 0.4 {}
T {24 units, top plate on xm} -40 160 0 0 0.2 0.2 {}
T {FEEDBACK AND LOAD} 5860 -140 0 0 0.4 0.4 {}
T {Cf two units a side, same cell as Cin for the ratio 24:2} 5860 -100 0 0 0.2 0.2 {}
T {Co three units: 9.99 pF at tt, near the 10 pF that the loop's phase margin was set with.
One cmim of 10 pF would break MIM.g (5625 um2 at most a device).} 5860 440 0 0 0.2 0.2 {}
T {The drawn array's ring of dummy units has both plates on vss, so LVS drops it.} -40 360 0 0 0.2 0.2 {}
N -160 30 5520 30 {lab=inp}
N 0 -30 6640 -30 {lab=xp}
N 5920 30 6640 30 {lab=vcm}
N -160 290 5520 290 {lab=inn}
N 0 230 6640 230 {lab=xm}
N 5920 290 6160 290 {lab=out}
N 5920 290 5920 360 {lab=out}
N 5920 360 6640 360 {lab=out}
N 5920 420 6640 420 {lab=vss}
C {iopin.sym} -160 30 0 1 {name=p1 lab=inp}
C {iopin.sym} -160 290 0 1 {name=p2 lab=inn}
C {iopin.sym} 6640 -30 0 0 {name=p3 lab=xp}
C {iopin.sym} 6640 230 0 0 {name=p4 lab=xm}
C {iopin.sym} 6640 360 0 0 {name=p5 lab=out}
C {iopin.sym} 6640 30 0 0 {name=p6 lab=vcm}
C {iopin.sym} 6640 420 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C2 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C3 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C4 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C5 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C6 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1440 0 0 0 {name=C7 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=C8 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1920 0 0 0 {name=C9 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2160 0 0 0 {name=C10 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2400 0 0 0 {name=C11 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2640 0 0 0 {name=C12 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2880 0 0 0 {name=C13 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3120 0 0 0 {name=C14 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3360 0 0 0 {name=C15 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3600 0 0 0 {name=C16 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3840 0 0 0 {name=C17 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4080 0 0 0 {name=C18 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4320 0 0 0 {name=C19 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4560 0 0 0 {name=C20 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4800 0 0 0 {name=C21 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5040 0 0 0 {name=C22 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5280 0 0 0 {name=C23 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5520 0 0 0 {name=C24 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=C25 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 240 260 0 0 {name=C26 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 480 260 0 0 {name=C27 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 720 260 0 0 {name=C28 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 960 260 0 0 {name=C29 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1200 260 0 0 {name=C30 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1440 260 0 0 {name=C31 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1680 260 0 0 {name=C32 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1920 260 0 0 {name=C33 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2160 260 0 0 {name=C34 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2400 260 0 0 {name=C35 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2640 260 0 0 {name=C36 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2880 260 0 0 {name=C37 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3120 260 0 0 {name=C38 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3360 260 0 0 {name=C39 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3600 260 0 0 {name=C40 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3840 260 0 0 {name=C41 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4080 260 0 0 {name=C42 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4320 260 0 0 {name=C43 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4560 260 0 0 {name=C44 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 4800 260 0 0 {name=C45 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5040 260 0 0 {name=C46 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5280 260 0 0 {name=C47 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5520 260 0 0 {name=C48 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5920 0 0 0 {name=C49 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6160 0 0 0 {name=C50 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5920 260 0 0 {name=C51 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6160 260 0 0 {name=C52 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 5920 390 0 0 {name=C53 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6160 390 0 0 {name=C54 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 6400 390 0 0 {name=C55 model=cap_cmim w=47.06e-6 l=47.06e-6 m=1 spiceprefix=X}
