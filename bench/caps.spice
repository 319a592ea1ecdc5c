cusp_caps: Cin over Cf of each side, from the currents into a held xp and xm

* ARRAY
* xp and xm are held where the closed loop holds them, and the sources that hold them are
* the ammeters. inp and inn come through the electrodes, vcm through its 10 kohm feed.
xcaps inp inn xp xm out vcm 0 cusp_caps
vxp xp 0 dc 0.48
vxm xm 0 dc 0.48

* DRIVE
* Each run drives one set of plates; the other sources stay at their DC level.
vlead_p lead_p 0 dc 0.80 ac 1
relectrode_p lead_p inp 51k
celectrode_p lead_p inp 47n
vlead_n lead_n 0 dc 0.20 ac 1
relectrode_n lead_n inn 51k
celectrode_n lead_n inn 47n
vvcm vcm_src 0 dc 0.50 ac 0
rvcm vcm_src vcm 10k
vout out 0 dc 0.50 ac 0

.control
set num_threads=1
save xp xm inp inn vcm out vxp#branch vxm#branch vout#branch

* INPUT PLATES
ac lin 1 1k 1k
let input_p = mag(i(vxp)) / mag(v(inp))
let input_m = mag(i(vxm)) / mag(v(inn))

* FEEDBACK PLATES AND LOAD
alter @vlead_p[acmag] = 0
alter @vlead_n[acmag] = 0
alter @vvcm[acmag] = 1
alter @vout[acmag] = 1
ac lin 1 1k 1k
let feedback_p = mag(i(vxp)) / mag(v(vcm))
let feedback_m = mag(i(vxm)) / mag(v(out))
let load = mag(i(vout)) / mag(v(out)) - feedback_m

let ratio_p = 20 * log10(ac1.input_p / feedback_p)
let ratio_m = 20 * log10(ac1.input_m / feedback_m)
let omega = 2 * pi * 1e3
let unit_pf = 1e12 * ac1.input_p / omega / 24
let co_pf = 1e12 * load / omega
echo "ratio_db = $&ratio_p"
echo "ratio_db = $&ratio_m"
echo "ratio_p_db = $&ratio_p"
echo "ratio_m_db = $&ratio_m"
echo "unit_pf = $&unit_pf"
echo "co_pf = $&co_pf"
.endc
.end
