cusp_caps ratio mismatch over 20 fixed seeds

.include corner.spice
.include "../../netlist/cusp_caps.spice"
.param vcm=0.50

vinp inp 0 {vcm} ac 1
vinn inn 0 {vcm} ac 1
vxp xp 0 {vcm}
vxm xm 0 {vcm}
vout out 0 {vcm}
vvcm vcm 0 {vcm}
vvss vss 0 0
xdut inp inn xp xm out vcm vss cusp_caps

.control
set num_threads=1
let runs = 20
let ratio_p = vector(runs)
let ratio_m = vector(runs)
let seed = 1
let k = 0
repeat 20
  setseed $&seed
  mc_source

  * CIN THEN CF
  ac lin 1 1k 1k
  let cin_p = imag(i(vxp))
  let cin_m = imag(i(vxm))
  set cin_p = "$&cin_p"
  set cin_m = "$&cin_m"
  alter vinp acmag = 0
  alter vinn acmag = 0
  alter vvcm acmag = 1
  alter vout acmag = 1
  ac lin 1 1k 1k
  let cf_p = imag(i(vxp))
  let cf_m = imag(i(vxm))
  let r_p = $cin_p / cf_p
  let r_m = $cin_m / cf_m
  set r_p = "$&r_p"
  set r_m = "$&r_m"
  setplot const
  echo "seed $&seed: ratio plus $r_p, ratio minus $r_m"
  let ratio_p[k] = $r_p
  let ratio_m[k] = $r_m
  let k = k + 1
  let seed = seed + 1
end

setplot const
let mean_p = mean(ratio_p)
let sigma_p = sqrt(mean((ratio_p - mean_p)^2))
let mean_m = mean(ratio_m)
let sigma_m = sqrt(mean((ratio_m - mean_m)^2))
let sigma_p_db = 20 * log10(1 + sigma_p / mean_p)
let sigma_m_db = 20 * log10(1 + sigma_m / mean_m)
echo "ratio mean and sigma over 20 seeds"
print mean_p sigma_p sigma_p_db mean_m sigma_m sigma_m_db
.endc

.end
