pair device gate current against its drain voltage, with the load's drain level
.include corner.spice

.param width=300u length=1.5u fingers=12
.param gate=0.50 drain=0.65

* PAIR DEVICE
vgate g 0 {gate}
vdrain d 0 {drain}
xpair d g s 0 sg13_lv_nmos w={width} l={length} ng={fingers} m=1
isource s 0 1.1u

* DIODE LOAD
* Revision 2's M3 at its 1.1 uA: without a cascode its VSG sets the pair's drain.
vload_top vload 0 {vdd}
xload x1 x1 vload vload sg13_lv_pmos w=15u l=20u ng=2 m=1
iload x1 0 1.1u

.control
set num_threads=1
setplot const

* Candidates at 450 um2 (revision 2's area), and revision 2's pair at the two ends of vcm.
let widths = vector(6)
let lengths = vector(6)
let fingers = vector(6)
let gates = vector(6)
let widths[0] = 300
let lengths[0] = 1.5
let fingers[0] = 12
let gates[0] = 0.50
let widths[1] = 212
let lengths[1] = 2.12
let fingers[1] = 8
let gates[1] = 0.50
let widths[2] = 150
let lengths[2] = 3
let fingers[2] = 6
let gates[2] = 0.50
let widths[3] = 106
let lengths[3] = 4.24
let fingers[3] = 4
let gates[3] = 0.50
let widths[4] = 75
let lengths[4] = 6
let fingers[4] = 3
let gates[4] = 0.50
let widths[5] = 300
let lengths[5] = 1.5
let fingers[5] = 12
let gates[5] = 0.55

let drains = vector(5)
let drains[0] = 0.45
let drains[1] = 0.55
let drains[2] = 0.65
let drains[3] = 0.75
let drains[4] = 0.85

* The gate current is positive out of the gate, into the input node.
echo "pair_sweep w_um l_um vg_v vs_v vd_load_v ig_load_pa ig_vds120_pa ig_vds150_pa ig_045 ig_055 ig_065 ig_075 ig_085 gm_us cgs_ff"
let k = 0
while k < 6
  setplot const
  let wid = widths[k] * 1e-6
  let len = lengths[k] * 1e-6
  let nf = fingers[k]
  let vg = gates[k]
  let w_um = widths[k]
  let l_um = lengths[k]
  set geometry = "$&w_um $&l_um $&vg"
  alterparam width = $&wid
  alterparam length = $&len
  alterparam fingers = $&nf
  alterparam gate = $&vg

  * drain on the load's level
  alterparam drain = 0.7
  reset
  op
  let vd_load = v(x1)
  alterparam drain = $&vd_load
  set vd_load = "$&vd_load"
  reset
  op
  let vs = v(s)
  let ig = i(vgate) * 1e12
  let gm = @n.xpair.nsg13_lv_nmos[gm] * 1e6
  let cgs = 1e15 * @n.xpair.nsg13_lv_nmos[cgs]
  let vd120 = vs + 0.12
  let vd150 = vs + 0.15
  set vs = "$&vs"
  set ig_load = "$&ig"
  set gm = "$&gm"
  set cgs = "$&cgs"
  set vd120 = "$&vd120"
  set vd150 = "$&vd150"

  * drain held 120 and 150 mV above the source, as a cascode would
  alterparam drain = $vd120
  reset
  op
  let ig = i(vgate) * 1e12
  set ig120 = "$&ig"
  alterparam drain = $vd150
  reset
  op
  let ig = i(vgate) * 1e12
  set ig150 = "$&ig"

  set sweep = ""
  setplot const
  let j = 0
  while j < 5
    setplot const
    let vd = drains[j]
    alterparam drain = $&vd
    reset
    op
    let ig = i(vgate) * 1e12
    set sweep = "$sweep $&ig"
    setplot const
    let j = j + 1
  end
  echo "pair_sweep $geometry $vs $vd_load $ig_load $ig120 $ig150 $sweep $gm $cgs"
  setplot const
  let k = k + 1
end
.endc
.end
