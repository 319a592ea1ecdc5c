cusp_pseudo incremental resistance at zero bias, tuned by the channel's reference

* SUPPLY AND TUNE
* vtune and vfollow come from the channel's own reference at each corner, with ibias
* loaded by the OTA's bias diode and both chains on the tune nets, as in the channel.
.include build/netlist/cusp_ref.spice
vsupply vdd 0 {vdd}
vvcm vcm 0 dc 0.50
xref vdd 0 ibias vcasc vtune vfollow vcm cusp_ref
xbias_load ibias ibias 0 0 sg13_lv_nmos w=2u l=4u ng=2 m=1

* CHAINS
* b sits at vcm and a is driven at vcm with a 2 mHz probe; settle_n is high.
va a_src 0 dc 0.50 ac 1
vmeter a_src a dc 0
xdut a vcm vdd vfollow vtune 0 cusp_pseudo
xother vcm vcm vdd vfollow vtune 0 cusp_pseudo

.nodeset v(xref.nbias)=0.2 v(xref.pbias)={vdd-0.4}

.control
set num_threads=1
* A transient operating point need not be a DC solution here, so it is switched off.
optran 1 1 1 0 0 0
option method=gear
save a vtune vfollow vmeter#branch xref.nres
op
let ref_v = v(xref.nres)
let vtune_v = v(vtune)
let vfollow_v = v(vfollow)
let leak_fa = 1e15 * i(vmeter)
echo "op_guard_detail ref_v $&ref_v vtune $&vtune_v vfollow $&vfollow_v"

* The reference must be up, or vtune means nothing.
set reference_up = 0
if ref_v gt 36m
  set reference_up = 1
  echo "vtune_v = $&vtune_v"
  echo "vfollow_v = $&vfollow_v"
  echo "leak_fa = $&leak_fa"
end

* The chain's reactance at 2 mHz is some 1e-4 of its resistance, so the real part of
* the admittance is taken.
ac lin 1 2m 2m
let r_gohm = 1e-9 / real(i(vmeter) / v(a))
if $reference_up = 1
  echo "r_gohm = $&r_gohm"
else
  echo "pseudo: the reference is not up: no figure"
end
.endc
.end
