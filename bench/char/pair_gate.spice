pair device gate current and transconductance at 1.1 uA
.include corner.spice

.param width=50u length=1u
.param gate=0.6 drain=0.65

* ONE CANDIDATE
vgate g 0 {gate}
vdrain d 0 {drain}
xpair d g s 0 sg13_lv_nmos w={width} l={length} ng=1 m=1
isource s 0 1.1u

.control
set num_threads=1

* Gate shot noise of both sides is referred to the input through the 80 pF input capacitor of the channel.
let input_capacitance = 80e-12

let areas = vector(5)
let areas[0] = 50
let areas[1] = 100
let areas[2] = 200
let areas[3] = 300
let areas[4] = 500
let lengths = vector(5)
let lengths[0] = 0.5
let lengths[1] = 1
let lengths[2] = 2
let lengths[3] = 3
let lengths[4] = 5

echo "area_um2 l_um w_um ig_pa igs_pa igd_pa shot_uvrms gm_us gm_over_id vgs_v vdsat_v"
let i = 0
while i < 5
  let j = 0
  while j < 5
    let area = areas[i]
    let len = lengths[j]
    let wid = area / len
    let width_m = wid * 1e-6
    let length_m = len * 1e-6
    alterparam width = $&width_m
    alterparam length = $&length_m
    reset
    op
    let ig = -i(vgate) * 1e12
    let gm = @n.xpair.nsg13_lv_nmos[gm] * 1e6
    let id = @n.xpair.nsg13_lv_nmos[ids]
    let gmid = gm * 1e-6 / id
    let vgs = @n.xpair.nsg13_lv_nmos[vgs]
    let vdsat = @n.xpair.nsg13_lv_nmos[vdss]
    let igs = @n.xpair.nsg13_lv_nmos[igs] * 1e12
    let igd = @n.xpair.nsg13_lv_nmos[igd] * 1e12
    let shot_density = @n.xpair.nsg13_lv_nmos[sigs] + @n.xpair.nsg13_lv_nmos[sigd]
    let shot = sqrt(2 * shot_density * (1 / 0.5 - 1 / 1e4) / (4 * pi^2 * input_capacitance^2)) * 1e6
    echo "$&area $&len $&wid $&ig $&igs $&igd $&shot $&gm $&gmid $&vgs $&vdsat"
    let j = j + 1
  end
  let i = i + 1
end

* SHORTLIST AGAINST BIAS
setplot const
let widths = vector(3)
let widths[0] = 300
let widths[1] = 150
let widths[2] = 100
let gates = vector(3)
let gates[0] = 0.40
let gates[1] = 0.57
let gates[2] = 0.65
let drains = vector(3)
let drains[0] = 0.6
let drains[1] = 0.7
let drains[2] = 0.8
echo "w_um l_um gate_v drain_v ig_pa igs_pa igd_pa shot_uvrms gm_us vgs_v vds_v"
let k = 0
while k < 3
  let i = 0
  while i < 3
    let j = 0
    while j < 3
      setplot const
      let wid = widths[k]
      let len = 300 / wid
      let width_m = wid * 1e-6
      let length_m = len * 1e-6
      let vg = gates[i]
      let vd = drains[j]
      alterparam width = $&width_m
      alterparam length = $&length_m
      alterparam gate = $&vg
      alterparam drain = $&vd
      reset
      op
      let ig = -i(vgate) * 1e12
      let gm = @n.xpair.nsg13_lv_nmos[gm] * 1e6
      let vgs = @n.xpair.nsg13_lv_nmos[vgs]
      let vds = @n.xpair.nsg13_lv_nmos[vds]
      let igs = @n.xpair.nsg13_lv_nmos[igs] * 1e12
      let igd = @n.xpair.nsg13_lv_nmos[igd] * 1e12
      let shot_density = @n.xpair.nsg13_lv_nmos[sigs] + @n.xpair.nsg13_lv_nmos[sigd]
      let shot = sqrt(2 * shot_density * (1 / 0.5 - 1 / 1e4) / (4 * pi^2 * input_capacitance^2)) * 1e6
      echo "$&wid $&len $&vg $&vd $&ig $&igs $&igd $&shot $&gm $&vgs $&vds"
      let j = j + 1
    end
    let i = i + 1
  end
  let k = k + 1
end
.endc
.end
