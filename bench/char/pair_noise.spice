pair device input-referred noise at 1.1 uA, 0.5 Hz to 10 kHz
.include corner.spice

.param width=50u length=1u
.param gate=0.6 drain=0.65

* ONE CANDIDATE
vgate g 0 dc {gate} ac 1
vdrain d 0 {drain}
xpair d g s 0 sg13_lv_nmos w={width} l={length} ng=1 m=1
isource s 0 1.1u

* The 1 F capacitor holds the source at AC ground down to 0.5 Hz while the sink sets the current.
csource s 0 1

* DRAIN CURRENT AS A VOLTAGE
hsense out 0 vdrain 1

.control
set num_threads=1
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

echo "area_um2 l_um w_um total_uvrms flicker_uvrms thermal_uvrms flicker_1hz_nv white_nv"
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
    noise v(out) vgate dec 20 0.5 10k 1
    let total = noise2.inoise_total * 1e6
    let density = noise1.inoise_spectrum
    let last = length(density) - 1
    let s_low = density[0]^2
    let s_high = density[last]^2
    let f_low = real(noise1.frequency[0])
    let f_high = real(noise1.frequency[last])
    let flicker_coefficient = (s_low - s_high) / (1 / f_low - 1 / f_high)
    let white = s_high - flicker_coefficient / f_high
    let flicker = sqrt(flicker_coefficient * ln(f_high / f_low)) * 1e6
    let thermal = sqrt(white * (f_high - f_low)) * 1e6
    let low_nv = sqrt(flicker_coefficient) * 1e9
    let high_nv = sqrt(white) * 1e9
    echo "$&area $&len $&wid $&total $&flicker $&thermal $&low_nv $&high_nv"
    destroy all
    let j = j + 1
  end
  let i = i + 1
end
.endc
.end
