cusp_caps capacitor values and ratio from ac runs

.include corner.spice
.include "../../netlist/cusp_caps.spice"
.param vcm=0.50

vinp inp 0 {vcm}
vinn inn 0 {vcm}
vxp xp 0 {vcm}
vxm xm 0 {vcm}
vout out 0 {vcm}
vvcm vcm 0 {vcm}
vvss vss 0 0
xdut inp inn xp xm out vcm vss cusp_caps

.control
set num_threads=1
* CIN PLUS AND MINUS
alter vinp acmag = 1
alter vinn acmag = 1
ac lin 1 1k 1k
let cin_p = imag(i(vxp)) / (2 * pi * 1e3)
let cin_m = imag(i(vxm)) / (2 * pi * 1e3)
let c_inp = -imag(i(vinp)) / (2 * pi * 1e3)

* CF PLUS
alter vinp acmag = 0
alter vinn acmag = 0
alter vvcm acmag = 1
ac lin 1 1k 1k
let cf_p = imag(i(vxp)) / (2 * pi * 1e3)

* CF MINUS AND CO
alter vvcm acmag = 0
alter vout acmag = 1
ac lin 1 1k 1k
let cf_m = imag(i(vxm)) / (2 * pi * 1e3)
let c_out_vss = imag(i(vvss)) / (2 * pi * 1e3)

let ratio_p = ac1.cin_p / ac2.cf_p
let ratio_m = ac1.cin_m / cf_m
let ratio_p_db = 20 * log10(ratio_p)
let ratio_m_db = 20 * log10(ratio_m)
echo "capacitances at 1 kHz (F), c_out_vss includes the wire load on out, c_inp the bottom plates on inp"
print ac1.cin_p ac1.cin_m ac2.cf_p cf_m c_out_vss ac1.c_inp
echo "ratio cin/cf and in dB"
print ratio_p ratio_m ratio_p_db ratio_m_db
.endc

.end
