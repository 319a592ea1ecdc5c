* cusp_caps and the ADC's sampling capacitor, capacitance of each node at 1 kHz
xcaps inp inn xp xm out vcm 0 cusp_caps
* the ADC's 2 pF as the channel's fixture draws it
xadc adc 0 cap_cmim w=36.5u l=36.5u

vinp inp 0 dc 0 ac 0
vinn inn 0 dc 0 ac 0
vxp xp 0 dc 0 ac 0
vxm xm 0 dc 0 ac 0
vout out 0 dc 0 ac 0
vvcm vcm 0 dc 0 ac 0
vadc adc 0 dc 0 ac 0

.control
set num_threads=1
let w = 2 * pi * 1k

* XM SIDE
alter vxm ac = 1
ac lin 1 1k 1k
let c_in = imag(i(vinn)) / w
let c_f = imag(i(vout)) / w
let c_xm_total = -imag(i(vxm)) / w
echo "c_in = $&c_in"
echo "c_f = $&c_f"
echo "c_xm_total = $&c_xm_total"
alter vxm ac = 0

* XP SIDE
alter vxp ac = 1
ac lin 1 1k 1k
let c_in_p = imag(i(vinp)) / w
let c_f_p = imag(i(vvcm)) / w
let c_xp_total = -imag(i(vxp)) / w
echo "c_in_p = $&c_in_p"
echo "c_f_p = $&c_f_p"
echo "c_xp_total = $&c_xp_total"
alter vxp ac = 0

* OUTPUT AND ADC
alter vout ac = 1
alter vadc ac = 1
ac lin 1 1k 1k
let c_out_total = -imag(i(vout)) / w
let c_adc = -imag(i(vadc)) / w
echo "c_out_total = $&c_out_total"
echo "c_adc = $&c_adc"
.endc
.end
