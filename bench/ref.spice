cusp_ref output current into the OTA's bias diode

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vvcm vcm 0 dc 0.50
xref vdd 0 ibias vcasc vtune vfollow vcm cusp_ref

* LOAD
* The channel's ibias feeds the OTA's bias diode MB alone; vcasc, vtune and vfollow drive
* gates and the followers' drains, which take no DC current worth counting.
vsense ibias diode dc 0
xdiode diode diode 0 0 sg13_lv_nmos w=2u l=4u ng=2 m=1

.nodeset v(xref.nbias)=0.2 v(xref.pbias)={vdd-0.4}

.control
set num_threads=1
* A transient operating point could leave the core at zero current, so it is switched off.
optran 1 1 1 0 0 0
option method=gear
save vsense#branch vsupply#branch ibias vcasc vtune vfollow vcm xref.nres
op
let ref_v = v(xref.nres)
echo "op_guard_detail ref_v $&ref_v"
if ref_v gt 36m
  let ibias_ua = 1e6 * i(vsense)
  let supply_ua = -1e6 * i(vsupply)
  let nres_mv = 1e3 * ref_v
  let vcasc_v = v(vcasc)
  let vtune_v = v(vtune)
  let vfollow_v = v(vfollow)
  echo "ibias_ua = $&ibias_ua"
  echo "supply_ua = $&supply_ua"
  echo "nres_mv = $&nres_mv"
  echo "vcasc_v = $&vcasc_v"
  echo "vtune_v = $&vtune_v"
  echo "vfollow_v = $&vfollow_v"
else
  echo "reference at zero current: no figure"
end
.endc
.end
