cusp_pseudo one stage under well control and gate control
.include corner.spice
.option gmin=1e-18 abstol=1e-21

* Both ends of each stage sit at the node level, 0.50 V; the end node is swept.
.param node=0.50 width=0.15u length=0.3u

* WELL CONTROL
vend_well end_well 0 {node}
vfar_well far_well 0 {node}
vcontrol_well tune 0 {node}
xwell_forward end_well end_well far_well tune sg13_lv_pmos w={width} l={length} ng=1 m=1
xwell_reverse far_well far_well end_well tune sg13_lv_pmos w={width} l={length} ng=1 m=1

* GATE CONTROL
* Each gate sits the source-to-gate offset below the common node, as from an ideal
* follower; the wells are on the common node.
vend_gate end_gate 0 {node}
vfar_gate far_gate 0 {node}
vcontrol_gate offset 0 0
xgate_end end_gate gate_end common common sg13_lv_pmos w={width} l={length} ng=1 m=1
xgate_far far_gate gate_far common common sg13_lv_pmos w={width} l={length} ng=1 m=1
bgate_end gate_end 0 v=v(common)-v(offset)
bgate_far gate_far 0 v=v(common)-v(offset)

.control
set num_threads=1

* Both controls are tuned to 25 pS a stage, 120 Gohm for three stages at tt: well control
* between the node and 0.3 V above it, gate control over the whole sweep.
let target = 25e-12
let node = 0.50
let step = 1e-3
let currents = vector(4)
let currents[0] = 0.1e-12
let currents[1] = 0.5e-12
let currents[2] = 1e-12
let currents[3] = 3e-12
set labels = ( tenth_pa half_pa one_pa three_pa )
let end_high = node + step
let end_low = node - step
set end_high = "$&end_high"
set end_low = "$&end_low"
set node = "$&node"

* The gate stage conducts while the well stage is swept: its floating common node
* otherwise stalls the solver at ss_cold.
alter vcontrol_gate dc = 0.3
let is_well = 1
foreach kind well gate
  if is_well
    set start = 0.50
    set stop = 0.80
  else
    set start = -0.40
    set stop = 0.40
  end

  * CONTROL SWEEP AT ZERO BIAS
  alter vend_$kind dc = $end_high
  dc vcontrol_$kind $start $stop 0.005
  set high_plot = $curplot
  alter vend_$kind dc = $end_low
  dc vcontrol_$kind $start $stop 0.005
  let g_sweep = (i(vend_$kind) - {$high_plot}.vend_{$kind}#branch) / (2 * step)
  let last = length(g_sweep) - 1
  let ln_g = ln(g_sweep)
  let ln_target = ln(target)
  let falling = g_sweep[0] gt g_sweep[last]
  if falling
    let below = g_sweep[last] gt target
    let above = g_sweep[0] lt target
  else
    let below = g_sweep[0] gt target
    let above = g_sweep[last] lt target
  end
  if below
    let tuned = $stop * falling + $start * (1 - falling)
  else
    if above
      let tuned = $start * falling + $stop * (1 - falling)
    else
      let tuned = -9
      meas dc tuned when ln_g=$&ln_target
    end
  end
  * Rectification slope: conductance against the node moving under a fixed well
  let slope = deriv(ln_g)
  let alpha = 0
  meas dc alpha find slope at=$&tuned
  let alpha = -alpha
  set tuned = "$&tuned"
  set alpha = "$&alpha"

  * STAGE AT THE TUNED CONTROL
  alter vcontrol_$kind dc = $tuned
  alter vend_$kind dc = $end_high
  op
  let i_high = i(vend_$kind)
  set i_high = "$&i_high"
  alter vend_$kind dc = $end_low
  op
  let g0 = (i(vend_$kind) - $i_high) / (2 * $&step)
  set g0 = "$&g0"
  alter vend_$kind dc = $node
  op
  let leakage = i(vend_$kind)
  set leakage = "$&leakage"
  if is_well
    let above_node = $tuned - $node
    echo "well_tune_above_node = $&above_node"
    echo "well_alpha_per_volt = $alpha"
  else
    echo "gate_source_to_gate = $tuned"
  end
  echo "{$kind}_g0 = $g0"
  echo "{$kind}_end_leakage = $leakage"

  * DROP AND LIFT AT EACH NODE CURRENT
  * Current from the stage into the end node is positive: the end node drops.
  dc vend_$kind 0.05 0.95 0.5m
  let current_in = i(vend_$kind)
  let g = -deriv(current_in)
  * With 0.45 V across, the gate stage shows its saturation current
  let saturation = current_in[0]
  echo "{$kind}_current_at_0p45v = $&saturation"
  let k = 0
  foreach label $labels
    let current = currents[k]
    let current_out = -current
    let v_drop = -1
    meas dc v_drop when current_in=$&current
    if v_drop lt 0
      echo "{$kind}_drop_$label = fail"
      echo "{$kind}_r_drop_$label = fail"
    else
      let g_drop = 0
      meas dc g_drop find g when current_in=$&current
      let drop = node - v_drop
      let r_drop = 1 / g_drop
      echo "{$kind}_drop_$label = $&drop"
      echo "{$kind}_r_drop_$label = $&r_drop"
    end
    let v_lift = -1
    meas dc v_lift when current_in=$&current_out
    if v_lift lt 0
      echo "{$kind}_lift_$label = fail"
      echo "{$kind}_r_lift_$label = fail"
    else
      let g_lift = 0
      meas dc g_lift find g when current_in=$&current_out
      let lift = v_lift - node
      let r_lift = 1 / g_lift
      echo "{$kind}_lift_$label = $&lift"
      echo "{$kind}_r_lift_$label = $&r_lift"
    end
    let k = k + 1
  end
  alter vend_$kind dc = $node
  let is_well = 0
end
.endc
.end
