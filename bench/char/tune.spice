cusp_ref tune generator: vtune, replica and chain conductance, supply ramp, start from zero current and loop step
.include corner.spice
.include "../../netlist/cusp_ref.spice"
.include "../../netlist/cusp_pseudo.spice"
.option gmin=1e-15
.param vcm=0.50

* SUPPLY AND VCM
* The operating point takes the dc values; a transient starts both from 0 V and ramps
* them in 10 us, vdd through 1 ohm.
vsupply supply 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply supply vdd 1
vvcm vcm 0 dc {vcm} pwl(0 0 10u {vcm})

* REFERENCE INTO THE OTA BIAS DIODE
xref vdd 0 ibias vcasc vtune vcm cusp_ref
xwire ibias 0 cparasitic c=10f
vsense ibias diode 0
xdiode diode diode 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

* BOTH PSEUDO-RESISTORS ON VTUNE
* The input side's node is loaded by a current source, so the chain's conductance is read
* as voltages; the feedback side is a load on vtune. Positive node current flows from the
* chain into the node and drops it.
xwire_tune vtune 0 cparasitic c=20f
xchain_p node vcm vdd vdd vtune cusp_pseudo
inode node vcm dc 0
xchain_m vcm vcm vdd vdd vtune cusp_pseudo

* REPLICA STEP
istep xref.replica 0 dc 0 pwl(0 0)

* ZERO-CURRENT HOLD
* As in the startup bench: nbias held at vss and pbias at vdd through v(hold) siemens.
vhold hold 0 dc 0 pwl(0 0)
bhold_n xref.nbias 0 i = v(hold) * v(xref.nbias)
bhold_p vdd xref.pbias i = v(hold) * (v(vdd) - v(xref.pbias))

.nodeset v(xref.nbias)=0.2 v(xref.pbias)={vdd-0.4}

.control
set num_threads=1
let cf = 6.67e-12
let stages = 160
let test = 10e-15
let currents = vector(3)
let currents[0] = 0.05e-12
let currents[1] = -0.18e-12
let currents[2] = -1.4e-12
let k = 0

* OPERATING POINT
op
let v_nres = v(xref.nres)
if v_nres lt 0.03
  echo "op = fail (reference off, nres $&v_nres V)"
end
let tune_above_vcm = v(vtune) - v(vcm)
let top_above_vcm = v(xref.tune_top) - v(vcm)
let replica_drop = v(vcm) - v(xref.replica)
let replica_current = @n.xref.xmt4.nsg13_lv_nmos[ids]
let replica_stage_conductance = replica_current / stages / replica_drop
let tail_current = @n.xref.xmt3.nsg13_lv_nmos[ids]
let tune_current = @n.xref.xmt1.nsg13_lv_pmos[ids] + @n.xref.xmh1.nsg13_lv_pmos[ids] + @n.xref.xml1.nsg13_lv_nmos[ids]
let ibias_op = i(vsense)
let node_open = v(node) - v(vcm)
print v_nres ibias_op
echo "tune_above_vcm = $&tune_above_vcm"
echo "top_above_vcm = $&top_above_vcm"
echo "replica_drop = $&replica_drop"
echo "replica_current = $&replica_current"
echo "replica_stage_conductance = $&replica_stage_conductance"
echo "tail_current = $&tail_current"
echo "tune_current = $&tune_current"
set node_open = "$&node_open"
set replica_current = "$&replica_current"
let supply_level = v(vdd)
set supply_level = "$&supply_level"

* CHAIN CONDUCTANCE
alter inode dc = $&test
op
let v_plus = v(node)
set v_plus = "$&v_plus"
alter inode dc = -$&test
op
let chain_g0 = 2 * test / (v(node) - $v_plus)
let chain_r = 1 / chain_g0
let chain_band_edge = chain_g0 / (2 * pi * cf)
* The element's own current into the open node: chain junctions and settle switch
let chain_leakage = chain_g0 * $node_open
echo "chain_g0 = $&chain_g0"
echo "chain_r = $&chain_r"
echo "chain_band_edge = $&chain_band_edge"
echo "element_current_into_node = $&chain_leakage"

* CHAIN DROP AND LIFT
* Node currents after the pair cascode: +0.05 pA at ss_cold, -0.18 pA at tt, -1.4 pA at
* ff_hot. A drop is printed positive, a lift negative.
set names = ( drop_at_plus_0p05pa shift_at_minus_0p18pa shift_at_minus_1p4pa )
foreach name $names
  let current = currents[k]
  alter inode dc = $&current
  op
  let drop = v(vcm) - v(node)
  echo "chain_$name = $&drop"
  let k = k + 1
end
alter inode dc = 0

* SUPPLY RAMP
option method=gear reltol=1e-4
save v(vtune) v(vcm) v(xref.nres) v(xref.replica)
tran 0.2u 2m 0 2u
let below = v(vcm) - v(vtune)
let below_max = vecmax(below)
let nres_final = 0
let vtune_release = 0
let vtune_final = 0
meas tran nres_final find v(xref.nres) at=2m
meas tran vtune_release find v(vtune) at=500u
meas tran vtune_final find v(vtune) at=2m
if nres_final lt 0.03
  echo "ramp_error_at_release = fail (reference did not start)"
else
  let ramp_error_at_release = vtune_release - vtune_final
  let error = abs(v(vtune) - vtune_final)
  let ramp_settle_time = -1
  meas tran ramp_settle_time when error=5m cross=last
  echo "ramp_vtune_below_vcm_max = $&below_max"
  echo "ramp_error_at_release = $&ramp_error_at_release"
  echo "ramp_settle_time = $&ramp_settle_time"
end

* FROM ZERO CURRENT
* The hold is released over 100 ns at 20 us, after the ramp.
alter @vhold[dc] = 1
alter @vhold[pwl] = [ 0 1 20u 1 20.1u 0 ]
tran 0.2u 2m 0 2u
let below = v(vcm) - v(vtune)
let below_max = vecmax(below)
let nres_final = 0
let vtune_release = 0
let vtune_final = 0
meas tran nres_final find v(xref.nres) at=2m
meas tran vtune_release find v(vtune) at=500u
meas tran vtune_final find v(vtune) at=2m
if nres_final lt 0.03
  echo "zero_start_error_at_release = fail (reference did not start)"
else
  let zero_start_error = vtune_release - vtune_final
  echo "zero_start_vtune_below_vcm_max = $&below_max"
  echo "zero_start_error_at_release = $&zero_start_error"
end
alter @vhold[dc] = 0
alter @vhold[pwl] = [ 0 0 ]

* LOOP STEP
* The replica's sink steps by a tenth at 200 us, from the operating point.
let step = $replica_current / 10
set step = "$&step"
alter @istep[pwl] = [ 0 0 200u 0 201u $step ]
alter @vsupply[pwl] = [ 0 $supply_level ]
alter @vvcm[pwl] = [ 0 0.5 ]
tran 0.2u 2m
let before = 0
let after = 0
meas tran before find v(vtune) at=199u
meas tran after find v(vtune) at=2m
let change = after - before
let deviation = (v(vtune) - after) / change
let step_overshoot_pct = vecmax(deviation) * 100
let settled = abs(deviation)
let step_settle_time = -1
meas tran step_settle_time when settled=0.05 cross=last
let step_settle_time = step_settle_time - 200e-6
echo "step_vtune_change = $&change"
echo "step_overshoot_pct = $&step_overshoot_pct"
echo "step_settle_time = $&step_settle_time"
.endc
.end
